import os
from concurrent.futures import ThreadPoolExecutor
import stat
from pathlib import Path

import pytest

from muntin import ngspice

CASES = Path(__file__).parent / "cases" / "ngspice"


def log(name):
    return (CASES / name).read_text()


def test_clean_log_has_no_failure():
    assert ngspice.failure(log("clean.log")) is None


def test_recovered_model_warning_is_not_a_failure():
    assert ngspice.failure(log("recovered.log")) is None


def test_failed_gmin_stepping_is_an_operating_point_failure():
    kind, lines = ngspice.failure(log("operating_point.log"))
    assert kind is ngspice.OperatingPointError
    assert "stepping failed" in lines[0]


def test_transient_after_true_gmin_stepping_is_still_an_operating_point_failure():
    kind, lines = ngspice.failure(log("true_gmin.log"))
    assert kind is ngspice.OperatingPointError


def test_stopped_transient_is_a_plain_failure():
    kind, lines = ngspice.failure(log("transient.log"))
    assert kind is ngspice.SimulationError
    assert any("Timestep too small" in line for line in lines)


def fake_ngspice(folder, text, status=0):
    """A stand-in ngspice on PATH that prints a log and writes no raw file."""
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{text}\nLOG\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "run" / "deck.sp"
    path.parent.mkdir()
    path.write_text("title\n.end\n")
    return path


def test_run_raises_on_a_stopped_transient(tmp_path, deck, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log("transient.log")) + os.pathsep + os.environ["PATH"])
    with pytest.raises(ngspice.SimulationError) as caught:
        ngspice.run(deck)
    assert not isinstance(caught.value, ngspice.OperatingPointError)
    assert "Timestep too small" in str(caught.value)


def test_run_raises_an_operating_point_error(tmp_path, deck, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log("operating_point.log")) + os.pathsep + os.environ["PATH"])
    with pytest.raises(ngspice.OperatingPointError):
        ngspice.run(deck, poll_s=0.1)


def test_run_without_a_raw_file_fails(tmp_path, deck, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log("clean.log")) + os.pathsep + os.environ["PATH"])
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        ngspice.run(deck)


def test_run_with_a_nonzero_exit_fails(tmp_path, deck, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, log("clean.log"), status=1) + os.pathsep + os.environ["PATH"])
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, raw=False)


def test_runs_side_by_side_each_report_their_own_cpu(tmp_path, monkeypatch):
    # the busy run spins and then opens a fifo; the idle one blocks on it, which takes no CPU
    # however long the busy one is kept waiting on a loaded machine
    os.mkfifo(tmp_path / "gate")
    script = tmp_path / "ngspice"
    script.write_text("#!/bin/sh\n"
                      "if [ \"$2\" = busy.sp ]; then i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done;"
                      " echo go > ../gate;"
                      " else read line < ../gate; sleep 0.3; fi\n"
                      "echo done\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + os.environ["PATH"])
    decks = []
    for name in ("busy", "idle"):
        path = tmp_path / name / f"{name}.sp"
        path.parent.mkdir()
        path.write_text("title\n.end\n")
        decks.append(path)
    with ThreadPoolExecutor(max_workers=2) as pool:
        idle = pool.submit(lambda: ngspice.run(decks[1], raw=False, poll_s=0.1))
        busy = ngspice.run(decks[0], raw=False, poll_s=0.1)
        idle = idle.result()
    assert busy.cpu_s > 0.1
    assert idle.cpu_s < 0.05
