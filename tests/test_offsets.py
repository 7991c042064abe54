import pytest

from muntin import offsets

LOOP = "phase_offset_ps = 45.3\noffset_tail_ps = 52.0\nsettled_offset_ps = -6.7\ncpu_min = 40.1\n"


def command_run(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_difference_is_settled_loop_less_model(tmp_path):
    command_run(tmp_path / "pll.sim.loop", "loop", "ss", LOOP)
    command_run(tmp_path / "pll.sim.model", "model", "ss", "model_offset_ps = -9.8\n")
    found = offsets.rows(tmp_path, tmp_path, ["ss"])
    assert found == [("ss", 45.3, 52.0, -6.7, -9.8, pytest.approx(3.1))]
    lines = offsets.lines(found)
    assert lines[1].split()[-1] == "+3.1"
    assert lines[-1].endswith("within 20 ps")


def test_difference_outside_the_agreement(tmp_path):
    command_run(tmp_path, "loop", "tt", LOOP)
    command_run(tmp_path, "model", "tt", "model_offset_ps = 20.0\n")
    assert offsets.lines(offsets.rows(tmp_path, tmp_path, ["tt"]))[-1].endswith("outside 20 ps")


def test_planted_fault_runs_are_left_out(tmp_path):
    command_run(tmp_path, "loop", "tt", LOOP)
    command_run(tmp_path, "model", "tt", "model_offset_ps = 1.0\n")
    command_run(tmp_path / "faults" / "filter_c2", "model", "tt", "model_offset_ps = 99.0\n")
    assert offsets.rows(tmp_path, tmp_path, ["tt"])[0][4] == 1.0


@pytest.mark.parametrize("loop, model", [
    (LOOP, None),
    (LOOP.replace("settled_offset_ps", "settled"), "model_offset_ps = 1.0\n"),
    (LOOP, "model_offset_ps = nan?\n"),
])
def test_missing_or_garbled_figures_fail(tmp_path, loop, model):
    command_run(tmp_path, "loop", "ff", loop)
    if model is not None:
        command_run(tmp_path, "model", "ff", model)
    with pytest.raises(offsets.OffsetError):
        offsets.rows(tmp_path, tmp_path, ["ff"])
