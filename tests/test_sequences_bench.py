import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sequences.py"
UNRUNNABLE = ROOT / "tests" / "cases" / "sequences"
FIGURE = re.compile(r"^\w+ = ", re.MULTILINE)


@pytest.fixture(scope="module")
def sequences():
    spec = importlib.util.spec_from_file_location("sequences_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def bench(sequences, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(module):
        # under pytest the cocotb runner exits on a failed case, which here is the known answer; pytest sets
        # the variable again for each phase of a test, so it is taken out at the run
        monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
        code = sequences.main(["--module", str(module)])
        return code, capsys.readouterr().out

    return run


def test_a_reversed_or_dead_pump_is_counted_as_failed(bench):
    code, out = bench("broken_cases")
    assert code == 0
    assert re.search(r"^failures = 2$", out, re.MULTILINE)
    assert re.search(r"^cases = 2$", out, re.MULTILINE)
    assert re.findall(r"^missed case: (\w+)$", out, re.MULTILINE) == ["cold_start_pump_reversed", "manual_pump_dead"]
    cases = ("cold_start_pump_reversed tt:", "manual_pump_dead tt:")
    lines = [line for line in out.splitlines() if line.startswith(cases)]
    assert len(lines) == 2 and all(line.endswith(", missed") for line in lines)


@pytest.mark.parametrize("module", ["crashing_cases.py", "unimportable_cases.py", "no_such_cases.py"])
def test_a_case_module_that_cannot_run_is_an_error_with_no_figure(bench, module):
    code, out = bench(UNRUNNABLE / module)
    assert code != 0
    assert not FIGURE.search(out)


def test_a_missing_loop_table_stops_the_bench(sequences, tmp_path, monkeypatch):
    monkeypatch.setenv("MUNTIN_LOOP_DIR", str(tmp_path))
    with pytest.raises(sequences.looptable.LoopTableError):
        sequences.run_cases(tmp_path / "run")
