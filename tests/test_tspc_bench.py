"""The tspc bench's counting and search, run by ngspice on ideal pulse trains."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tspc.sp"
STANDIN = Path(__file__).parent / "cases" / "tspc" / "divider.sp"


def figures(folder, **faults):
    """Run the bench's own control block on the stand-in cells and return its figures."""
    circuit = STANDIN.read_text()
    for name, value in faults.items():
        circuit, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", circuit, flags=re.M)
        assert count == 1, name

    # keep the bench's title and control block, replace its circuit
    bench = BENCH.read_text()
    title = bench.splitlines()[0]
    control = bench[bench.index("\n.control") + 1:]
    (folder / "deck.sp").write_text(f"{title}\n{circuit}\n{control}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    found = dict(re.findall(r"^(fmax\w*_ghz) = (\S+)$", result.stdout, flags=re.M))
    assert set(found) == {"fmax_div2_ghz", "fmax_div3_ghz", "fmax_ghz"}, result.stdout[-2000:]
    return {name: float(value) for name, value in found.items()}


def test_both_moduli_found_with_the_lower_limiting(tmp_path):
    found = figures(tmp_path, limit2="5.02e9", limit3="3.32e9")
    assert found == {"fmax_div2_ghz": 5.0, "fmax_div3_ghz": 3.3, "fmax_ghz": 3.3}


def test_lower_limit_wins_in_the_other_order(tmp_path):
    found = figures(tmp_path, limit2="3.32e9", limit3="5.02e9")
    assert found == {"fmax_div2_ghz": 3.3, "fmax_div3_ghz": 5.0, "fmax_ghz": 3.3}


def test_missing_edge_fails(tmp_path):
    found = figures(tmp_path, drop=1)
    assert found["fmax_div2_ghz"] == 0
    assert found["fmax_div3_ghz"] == 3.3
    assert found["fmax_ghz"] == 0


def test_extra_edge_fails(tmp_path):
    found = figures(tmp_path, extra=1)
    assert found["fmax_div2_ghz"] == 5.0
    assert found["fmax_div3_ghz"] == 0
    assert found["fmax_ghz"] == 0


def test_swallow_that_never_comes_fails(tmp_path):
    found = figures(tmp_path, armed=0)
    assert found["fmax_div3_ghz"] == 0


def test_swallow_in_every_other_armed_cycle_fails(tmp_path):
    found = figures(tmp_path, skip=1)
    assert found["fmax_div2_ghz"] == 5.0
    assert found["fmax_div3_ghz"] == 0


def test_second_cell_off_count_fails(tmp_path):
    found = figures(tmp_path, second=0)
    assert found["fmax_div2_ghz"] == 5.0
    assert found["fmax_div3_ghz"] == 0


@pytest.mark.parametrize("ratio", ["2.2", "2.5", "4"])
def test_garbled_output_fails(tmp_path, ratio):
    found = figures(tmp_path, ratio=ratio)
    assert found["fmax_div2_ghz"] == 0
    assert found["fmax_ghz"] == 0
