import os

import pytest

from muntin import benchcpu


def command_run(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder


def deck_run(root, bench, corner, span):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, offset in (("run.sp", 0), ("run.log", span)):
        (folder / name).write_text("x")
        os.utime(folder / name, (1000 + offset, 1000 + offset))
    return folder


def test_printed_total_and_file_span(tmp_path):
    command_run(tmp_path, "loop", "tt", "cal_cpu_min = 1.5\ncpu_min = 21.25\n")
    command_run(tmp_path, "model", "ss", "model_cpu_min = 8.5\n")
    deck_run(tmp_path, "div", "tt", 180)
    found = {(run.bench, run.name): run for run in benchcpu.runs(tmp_path)}
    assert found["loop", "tt"].minutes == pytest.approx(21.25) and found["loop", "tt"].printed
    assert found["model", "ss"].minutes == pytest.approx(8.5)
    assert found["div", "tt"].minutes == pytest.approx(3.0) and not found["div", "tt"].printed


def test_table_sums_in_both_orders(tmp_path):
    command_run(tmp_path, "cycles", "tt", "cpu_min = 2\n")
    command_run(tmp_path, "cycles", "ss", "cpu_min = 5\n")
    command_run(tmp_path, "loop", "tt", "cpu_min = 20\n")
    lines = benchcpu.table(benchcpu.runs(tmp_path))
    assert lines[0].startswith("loop") and lines[1].startswith("cycles")
    assert "7.0" in lines[1] and lines[-1].split()[-1] == "27.0"


def test_empty_folder_or_no_run_fails(tmp_path):
    with pytest.raises(benchcpu.CpuError):
        benchcpu.runs(tmp_path)
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(benchcpu.CpuError):
        benchcpu.runs(tmp_path)


def test_fault_runs_are_named_by_their_fault_and_tool_logs_left_out(tmp_path):
    command_run(tmp_path, "cycles", "tt", "cpu_min = 9\n")
    command_run(tmp_path / "faults" / "pump_sign" / "run", "cycles", "tt", "cpu_min = 8\n")
    (tmp_path / "faults" / "pump_sign" / "run.log").write_text("signoff's own log\n")
    found = {run.bench: run.minutes for run in benchcpu.runs(tmp_path)}
    assert found == {"cycles": 9.0, "pump_sign/cycles": 8.0}
