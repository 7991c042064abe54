import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "sequences.py"


@pytest.fixture(scope="module")
def sequences():
    spec = importlib.util.spec_from_file_location("sequences_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_a_reversed_or_dead_pump_fails_its_case(sequences, tmp_path, monkeypatch):
    # under pytest the cocotb runner exits on a failed case, which here is the known answer
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    cases, lines = sequences.run_cases(tmp_path, "broken_cases")
    assert cases == {"cold_start_pump_reversed": False, "manual_pump_dead": False}
    assert len(lines) == 2 and all(line.endswith(", missed") for line in lines)


def test_a_missing_loop_table_stops_the_bench(sequences, tmp_path, monkeypatch):
    monkeypatch.setenv("MUNTIN_LOOP_DIR", str(tmp_path))
    with pytest.raises(sequences.looptable.LoopTableError):
        sequences.run_cases(tmp_path / "run")
