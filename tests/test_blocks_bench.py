import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(environment, *names):
    return subprocess.run([sys.executable, str(ROOT / "benches/blocks.py"), *names],
                          capture_output=True, text=True, env=environment)


def test_the_bench_refuses_to_run_outside_signoff():
    result = run_bench({"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "=" not in result.stdout


def test_oscillator_noise_needs_the_tuning_table(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    result = run_bench(environment, "vco_noise")
    assert result.returncode != 0
    assert "tuning table" in result.stderr
    assert "=" not in result.stdout
