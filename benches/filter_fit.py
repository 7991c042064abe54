"""Zero and poles of the loop filter from its simulated transimpedance."""

import os
import sys

import numpy as np
from scipy.optimize import least_squares


def model(params, omega):
    gain, zero, pole2, pole3 = np.exp(params)
    s = 1j * omega
    return gain * (1 + s / zero) / (s * (1 + s / pole2) * (1 + s / pole3))


def fit(frequency, impedance):
    omega = 2 * np.pi * frequency
    low = np.abs(impedance[0]) * omega[0]
    start = np.log([low, 2 * np.pi * 150e3, 2 * np.pi * 6e6, 2 * np.pi * 12e6])

    def residual(params):
        ratio = np.log(model(params, omega) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, start)
    if not result.success or np.max(np.abs(residual(result.x))) > 0.05:
        raise SystemExit("filter fit did not converge")
    gain, zero, pole2, pole3 = np.exp(result.x)
    pole2, pole3 = sorted([pole2, pole3])
    return zero / (2 * np.pi), pole2 / (2 * np.pi), pole3 / (2 * np.pi)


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
    # the varactors' series resistance bends the curve above ten times fp3
    keep = frequency <= 100e6
    zero, pole2, pole3 = fit(frequency[keep], impedance[keep])
    print(f"fz_khz = {zero / 1e3:.1f}")
    print(f"fp2_mhz = {pole2 / 1e6:.2f}")
    print(f"fp3_mhz = {pole3 / 1e6:.2f}")


if __name__ == "__main__":
    main()
