"""Zero and poles of the loop filter from its simulated transimpedance."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from muntin.loopfilter import FIT_STOP_HZ, FitError, fit_poles  # noqa: E402


def fit(frequency, impedance):
    try:
        return fit_poles(frequency, impedance)
    except FitError as error:
        raise SystemExit(str(error)) from error


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "filter_ac.txt")
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        sys.exit(f"cannot read {path}: {error}")
    if table.ndim != 2 or table.shape[1] < 3:
        sys.exit(f"{path}: expected frequency, real and imaginary columns")
    frequency = table[:, 0]
    impedance = table[:, 1] + 1j * table[:, 2]
    keep = frequency <= FIT_STOP_HZ
    zero, pole2, pole3 = fit(frequency[keep], impedance[keep])
    print(f"fz_khz = {zero / 1e3:.1f}")
    print(f"fp2_mhz = {pole2 / 1e6:.2f}")
    print(f"fp3_mhz = {pole3 / 1e6:.2f}")


if __name__ == "__main__":
    main()
