"""The reference watchdog of pll_ctrl in lock and across a stopped reference, from its Icarus testbench."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from muntin import mash
from muntin import rtlparams

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "rtl" / "pll_ctrl_holdover_tb.sv"
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"

CHANNELS = (23.5, 23.6, 24 + 2**-10)
OFFSETS_PS = tuple(range(-1000, 1001, 250))
SEGMENT_CYCLES = 10000
STOP_CYCLES = 200

# DN held by the phase detector until pump_en falls: four fdiv cycles and the
# modulator's displacement of the edges
HELD_DOWN_NS = 42.0
# the flag and the fall of lock after the last reference edge
LOSS_NS = 1000.0
# pump_en back and the flag cleared after the first returned edge
RETURN_NS = 100.0
MEAN_TOLERANCE_PS = 10.0
# single stand-stills of the count over a channel's sweep, so that the sweep
# is known to have put fdiv edges on both sides of the reference edges
STAND_STILLS = 100
STATE_CLOSE = 5

KINDS = {
    "lock": ("segment", "offset_ps", "mean_ps", "edges", "advance0", "advance1", "advance2", "advance3",
             "repeated_stills", "gate_falls", "lost_rises", "lock_falls"),
    "stop": ("segment", "offset_ps", "gate_falls", "gate_ns", "held_down_ns", "lost_rises", "lost_ns",
             "lock_falls", "lock_ns", "lock_rises"),
    "return": ("segment", "restart_state", "gate_back_ns", "lost_clear_ns", "early_lock_rises",
               "relock_cycles", "lock"),
}
FIELD = re.compile(r"^([a-z_0-9]+)=(-?[0-9]+(?:\.[0-9]+)?)$")


class HoldoverError(Exception):
    pass


@dataclass
class Run:
    channel: float
    lock: list
    stop: list
    returned: list
    done: bool


def plusargs(channel, segment_cycles=SEGMENT_CYCLES, stop_cycles=STOP_CYCLES, offsets=OFFSETS_PS):
    integer, word = mash.fraction_word(channel)
    step = offsets[1] - offsets[0] if len(offsets) > 1 else 0
    return [f"+integer={integer}", f"+fraction={word}", f"+segments={len(offsets)}",
            f"+segment_cycles={segment_cycles}", f"+stop_cycles={stop_cycles}",
            f"+offset_first_ps={offsets[0]}", f"+offset_step_ps={step}"]


def compile_testbench(sources, binary):
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources] + [str(TESTBENCH)]
    _call(command)


def run_channel(binary, channel, log, **settings):
    text = _call(["vvp", "-n", str(binary)] + plusargs(channel, **settings))
    Path(log).write_text(text)
    return text


def _call(command):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise HoldoverError(f"{command[0]} did not run: {error}") from None
    if done.returncode:
        raise HoldoverError(f"{command[0]} failed: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def parse(text):
    """The lines of one channel's run."""
    run = Run(math.nan, [], [], [], False)
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "holdover_error":
            raise HoldoverError(f"the testbench stopped: {line}")
        if words[0] == "holdover_done":
            run.done = True
            continue
        if words[0] == "holdover":
            found = re.search(r"\bchannel=([0-9.]+)\b", line)
            if not found:
                raise HoldoverError(f"no channel in {line!r}")
            run.channel = float(found.group(1))
            continue
        if words[0] not in KINDS:
            continue
        values = {}
        for word in words[1:]:
            field = FIELD.match(word)
            if not field:
                raise HoldoverError(f"garbled field {word!r} in {line!r}")
            values[field.group(1)] = float(field.group(2))
        if sorted(values) != sorted(KINDS[words[0]]):
            raise HoldoverError(f"fields of {line!r} differ from {KINDS[words[0]]}")
        {"lock": run.lock, "stop": run.stop, "return": run.returned}[words[0]].append(values)
    return run


def failures(text, channel, offsets=OFFSETS_PS, segment_cycles=SEGMENT_CYCLES):
    """Every check of one channel's run that failed, as readable lines; none when it passed."""
    run = parse(text)
    found = []
    name = f"channel {channel:.6f}"
    if not math.isclose(run.channel, channel, abs_tol=1e-7):
        found.append(f"{name}: the run is of channel {run.channel}")
    if not run.done:
        found.append(f"{name}: the run did not finish")
    offsets_run = [int(line["offset_ps"]) for line in run.lock]
    if offsets_run != list(offsets):
        found.append(f"{name}: offsets {offsets_run} run, {list(offsets)} asked")
    if not (len(run.lock) == len(run.stop) == len(run.returned)):
        found.append(f"{name}: {len(run.lock)} lock, {len(run.stop)} stop and {len(run.returned)} return lines")
    relock = rtlparams.read_localparams(PACKAGE, ("CLOSE_CYCLES", "LOCK_CYCLES"))
    relock = relock["CLOSE_CYCLES"] + relock["LOCK_CYCLES"]

    for line in run.lock:
        where = f"{name} at {line['offset_ps']:+.0f} ps in lock"
        for event in ("gate_falls", "lost_rises", "lock_falls"):
            if line[event]:
                found.append(f"{where}: {event} {line[event]:.0f}")
        if line["repeated_stills"]:
            found.append(f"{where}: the count stood still twice in a row {line['repeated_stills']:.0f} times")
        if abs(line["mean_ps"]) > MEAN_TOLERANCE_PS:
            found.append(f"{where}: mean fdiv edge {line['mean_ps']:+.1f} ps off the offset")
        if line["edges"] < 0.99 * segment_cycles:
            found.append(f"{where}: {line['edges']:.0f} fdiv edges in {segment_cycles} cycles")
    if run.lock and sum(line["advance0"] for line in run.lock) < STAND_STILLS:
        found.append(f"{name}: only {sum(line['advance0'] for line in run.lock):.0f} stand-stills in the sweep")

    for line in run.stop:
        where = f"{name} at {line['offset_ps']:+.0f} ps, reference stopped"
        for event in ("gate_falls", "lost_rises", "lock_falls"):
            if line[event] != 1:
                found.append(f"{where}: {event} {line[event]:.0f}, not once")
        if line["lock_rises"]:
            found.append(f"{where}: lock rose {line['lock_rises']:.0f} times")
        if not 0 < line["held_down_ns"] <= HELD_DOWN_NS:
            found.append(f"{where}: DN held {line['held_down_ns']:.2f} ns before pump_en fell")
        for event in ("lost_ns", "lock_ns"):
            if not 0 < line[event] <= LOSS_NS:
                found.append(f"{where}: {event} {line[event]:.1f} after the last reference edge")

    for line in run.returned:
        where = f"{name}, segment {line['segment']:.0f}, reference returned"
        if line["restart_state"] != STATE_CLOSE:
            found.append(f"{where}: restart in state {line['restart_state']:.0f}, not CLOSE")
        if line["early_lock_rises"]:
            found.append(f"{where}: lock rose {line['early_lock_rises']:.0f} times before the relock")
        if not line["lock"] or line["relock_cycles"] < relock:
            found.append(f"{where}: relock after {line['relock_cycles']:.0f} cycles, lock {line['lock']:.0f}")
        for event in ("gate_back_ns", "lost_clear_ns"):
            if not 0 < line[event] <= RETURN_NS:
                found.append(f"{where}: {event} {line[event]:.1f}")
    return found


def figures(texts):
    """Worst figures over the runs, for the bench's printout."""
    runs = [parse(text) for text in texts]
    stops = [line for run in runs for line in run.stop]
    locks = [line for run in runs for line in run.lock]
    if not stops or not locks:
        raise HoldoverError("no segment in the runs")
    return {
        "watchdog_lock_alarms": int(sum(line["gate_falls"] + line["lost_rises"] for line in locks)),
        "watchdog_stand_stills": int(sum(line["advance0"] for line in locks)),
        "watchdog_held_down_ns": max(line["held_down_ns"] for line in stops),
        "watchdog_gate_ns": max(line["gate_ns"] for line in stops),
        "watchdog_lost_ns": max(line["lost_ns"] for line in stops),
        "watchdog_lock_ns": max(line["lock_ns"] for line in stops),
    }
