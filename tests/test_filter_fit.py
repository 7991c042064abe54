import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filter_fit  # noqa: E402


def impedance(frequency, zero, pole2, pole3, gain=1e6):
    s = 2j * np.pi * frequency
    return gain * (1 + s / (2 * np.pi * zero)) / (
        s * (1 + s / (2 * np.pi * pole2)) * (1 + s / (2 * np.pi * pole3)))


def test_fit_recovers_known_zero_and_poles():
    frequency = np.logspace(3, 8, 201)
    zero, pole2, pole3 = filter_fit.fit(frequency, impedance(frequency, 143e3, 3e6, 12.8e6))
    assert zero == pytest.approx(143e3, rel=1e-3)
    assert pole2 == pytest.approx(3e6, rel=1e-3)
    assert pole3 == pytest.approx(12.8e6, rel=1e-3)


def test_fit_orders_the_poles():
    frequency = np.logspace(3, 8, 201)
    _, pole2, pole3 = filter_fit.fit(frequency, impedance(frequency, 100e3, 20e6, 5e6))
    assert pole2 == pytest.approx(5e6, rel=1e-3)
    assert pole3 == pytest.approx(20e6, rel=1e-3)


def run_fit(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/filter_fit.py")], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_missing_data_fails_without_figures(tmp_path):
    result = run_fit(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_garbled_data_fails_without_figures(tmp_path):
    (tmp_path / "filter_ac.txt").write_text("frequency real imaginary\nnot numbers here\n")
    result = run_fit(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_printed_figures_of_a_known_filter(tmp_path):
    frequency = np.logspace(3, 8, 201)
    values = impedance(frequency, 143e3, 3e6, 12.8e6)
    np.savetxt(tmp_path / "filter_ac.txt", np.column_stack([frequency, values.real, values.imag]))
    result = run_fit(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "fz_khz = 143.0" in result.stdout
    assert "fp2_mhz = 3.00" in result.stdout
    assert "fp3_mhz = 12.80" in result.stdout
