import shutil
import subprocess

import pytest

from muntin import holdover

SOURCES = ("pll_pkg.sv", "mash111.sv", "freq_counter.sv", "lock_detect.sv", "ref_watchdog.sv",
           "cal_fsm.sv", "regs.sv", "sequencer.sv", "pll_ctrl.sv")
CHANNEL = 23.6
FAULTS = holdover.ROOT / "tests" / "faults"


def log(channel=CHANNEL, offsets=holdover.OFFSETS_PS, lock=None, stop=None, returned=None, done=True):
    lock_fields = dict(mean_ps=0.1, edges=9999, advance0=40, advance1=9920, advance2=40, advance3=0,
                       repeated_stills=0, gate_falls=0, lost_rises=0, lock_falls=0)
    stop_fields = dict(gate_falls=1, gate_ns=49.7, held_down_ns=40.0, lost_rises=1, lost_ns=189.2,
                       lock_falls=1, lock_ns=189.2, lock_rises=0)
    return_fields = dict(restart_state=5, restart_edges=4, gate_back_ns=29.1, lost_clear_ns=59.3, early_lock_rises=0,
                         relock_cycles=1113, lock=1)
    lines = [f"holdover channel={channel:.10f} segments={len(offsets)} segment_cycles=10000 stop_cycles=200"]
    for segment, offset in enumerate(offsets):
        fields = [dict(lock_fields), dict(stop_fields), dict(return_fields)]
        for changed, values in zip((lock, stop, returned), fields):
            if changed and segment in changed:
                values.update(changed[segment])
        lines.append(f"lock segment={segment} offset_ps={offset} "
                     + " ".join(f"{key}={value}" for key, value in fields[0].items()))
        lines.append(f"stop segment={segment} offset_ps={offset} "
                     + " ".join(f"{key}={value}" for key, value in fields[1].items()))
        lines.append(f"return segment={segment} " + " ".join(f"{key}={value}" for key, value in fields[2].items()))
    if done:
        lines.append("holdover_done")
    return "\n".join(lines) + "\n"


def test_a_good_run_passes():
    assert holdover.failures(log(), CHANNEL) == []


@pytest.mark.parametrize("kind, fields", [
    ("lock", {"gate_falls": 1}),
    ("lock", {"lost_rises": 1}),
    ("lock", {"lock_falls": 1}),
    ("lock", {"repeated_stills": 1}),
    ("lock", {"mean_ps": 10.5}),
    ("lock", {"mean_ps": -10.5}),
    ("lock", {"edges": 5000}),
    ("stop", {"gate_falls": 0}),
    ("stop", {"gate_falls": 2}),
    ("stop", {"lost_rises": 0}),
    ("stop", {"lock_falls": 0}),
    ("stop", {"lock_rises": 1}),
    ("stop", {"held_down_ns": 80.0}),
    ("stop", {"held_down_ns": 42.5}),
    ("stop", {"held_down_ns": 0.0}),
    ("stop", {"lost_ns": 1001.0}),
    ("stop", {"lock_ns": 2000.0}),
    ("stop", {"lock_ns": -2000.0}),
    ("return", {"restart_state": 3}),
    ("return", {"restart_edges": 20}),
    ("return", {"early_lock_rises": 1}),
    ("return", {"lock": 0}),
    ("return", {"relock_cycles": 0}),
    ("return", {"gate_back_ns": -9000.0}),
    ("return", {"lost_clear_ns": 250.0}),
])
@pytest.mark.parametrize("segment", [0, 8])
def test_each_broken_check_fails(kind, fields, segment):
    text = log(**{"returned" if kind == "return" else kind: {segment: fields}})
    assert holdover.failures(text, CHANNEL)


def test_a_sweep_that_never_straddles_the_reference_fails():
    quiet = {segment: {"advance0": 0, "advance2": 0, "advance1": 9999} for segment in range(9)}
    assert any("stand-stills" in line for line in holdover.failures(log(lock=quiet), CHANNEL))


@pytest.mark.parametrize("text", [
    log(done=False),
    log(offsets=holdover.OFFSETS_PS[:-1]),
    log(offsets=tuple(offset // 2 for offset in holdover.OFFSETS_PS)),
    log(channel=23.5),
    "\n".join(line for line in log().splitlines() if not line.startswith("stop segment=4")),
    "",
])
def test_missing_or_wrong_runs_fail(text):
    assert holdover.failures(text, CHANNEL)


@pytest.mark.parametrize("text", [
    log().replace("mean_ps=0.1", "mean_ps=-nan", 1),
    log().replace("gate_falls=0", "gate_falls", 1),
    log().replace(" lock_falls=0", "", 1),
    log() + "holdover_error no lock from reset\n",
])
def test_garbled_or_stopped_runs_are_errors(text):
    with pytest.raises(holdover.HoldoverError):
        holdover.failures(text, CHANNEL)


@pytest.mark.parametrize("worst", [0, 8])
def test_figures_take_the_worst_segment_in_either_order(worst):
    text = log(stop={worst: {"held_down_ns": 41.5, "lost_ns": 195.0}})
    found = holdover.figures([text, log()])
    assert found["watchdog_held_down_ns"] == 41.5
    assert found["watchdog_lost_ns"] == 195.0
    assert found["watchdog_lock_alarms"] == 0
    assert holdover.figures([log(lock={worst: {"gate_falls": 3}})])["watchdog_lock_alarms"] == 3


def test_plusargs_carry_the_channel_word():
    args = holdover.plusargs(23.6)
    assert "+integer=23" in args and "+fraction=10066330" in args
    assert "+offset_first_ps=-1000" in args and "+offset_step_ps=250" in args and "+segments=9" in args


def run_copy(tmp_path, patch, channel, **settings):
    shutil.copytree(holdover.ROOT / "rtl", tmp_path / "rtl", ignore=shutil.ignore_patterns("model"))
    if patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(FAULTS / patch)],
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout
    binary = tmp_path / "holdover.vvp"
    holdover.compile_testbench([tmp_path / "rtl" / name for name in SOURCES], binary)
    return holdover.run_channel(binary, channel, tmp_path / "holdover.log", **settings)


@pytest.mark.parametrize("patch", ["watchdog_toggle.patch", "watchdog_no_flag.patch"])
def test_planted_bugs_say_so(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug")


def test_a_toggle_of_every_reference_edge_fails_in_lock(tmp_path):
    channel = 24 + 2**-10
    text = run_copy(tmp_path, "watchdog_toggle.patch", channel)
    found = holdover.failures(text, channel)
    rises = sum(line["lost_rises"] for line in holdover.parse(text).lock)
    assert any("in lock: lost_rises" in line for line in found)
    assert rises >= 10


def test_a_flag_that_never_rises_fails_the_stopped_reference(tmp_path):
    settings = dict(offsets=(-500, 500), segment_cycles=2000)
    text = run_copy(tmp_path, "watchdog_no_flag.patch", CHANNEL, **settings)
    found = holdover.failures(text, CHANNEL, offsets=settings["offsets"], segment_cycles=2000)
    assert any("reference stopped: lost_rises 0" in line for line in found)
    assert any("lock_ns" in line or "lock_falls 0" in line for line in found)

    # the same short run of the product itself passes
    good = run_copy(tmp_path / "product", None, CHANNEL, **settings)
    assert holdover.failures(good, CHANNEL, offsets=settings["offsets"], segment_cycles=2000) == []
