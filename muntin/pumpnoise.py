"""Output noise current of the pump with UP and DN both on, an estimate of its noise at lock."""

import csv

import numpy as np

from muntin import pumpcurrent
from muntin.blockdeck import BlockError, read_wrdata

# vctrl is held through this resistor, which is noiseless and far below the pump's output
# resistance, so the output noise voltage over it is the pump's noise current
SENSE_OHMS = 1e3
NOISE_FILE = "pump_noise.txt"
START_HZ = 1e3
STOP_HZ = 1e9
OFFSETS_HZ = (10e3, 100e3, 1e6, 10e6)
REFERENCE_PERIOD = 10e-9
# both switches are on for about the phase detector's reset pulse in each cycle at lock,
# a stated estimate near the pfd bench's 242 ps at tt, not a measurement of this bench
LOCK_ON_TIME = 250e-12


def deck(corner, code=11):
    """.noise of bias, reference, DAC, pump and op-amp with both switches on."""
    # the noise analysis's own operating point needs more iterations than the default
    lines = corner.preamble(f"pump output noise, up and dn on, code {code}", "method=trap itl1=1000")
    lines += pumpcurrent.pump_lines(corner.vdd)
    lines += [
        "",
        "* control node held at mid-level through a noiseless sense resistor",
        "vhold hold 0 {vdd/2} ac 1",
        f"rsense vctrl hold {SENSE_OHMS:g} noisy=0",
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += pumpcurrent.code_lines(code, corner.vdd)
    lines += pumpcurrent.switch_lines(1, 1, corner.vdd)
    lines += [
        "op",
        "let vout = v(vctrl) - v(hold)",
        "echo \"pumpnoise offset = $&vout\"",
        f"noise v(vctrl) vhold dec 10 {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1",
        f"wrdata {NOISE_FILE} onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(path):
    """Frequency in Hz and the noise current PSD in A^2/Hz, both one-sided."""
    columns = read_wrdata(path, ["onoise_spectrum"])
    frequency = columns["scale"]
    density = (columns["onoise_spectrum"] / SENSE_OHMS) ** 2
    if np.any(density <= 0):
        raise BlockError(f"{path}: a noise density that is not positive")
    return frequency, density


def at(frequency, density, offset):
    """Log-log interpolation of a density at an offset inside the sweep."""
    if not frequency[0] <= offset <= frequency[-1]:
        raise BlockError(f"{offset:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(offset), np.log(frequency), np.log(density))))


def at_lock(density, on_time, period=REFERENCE_PERIOD):
    """Density averaged over a reference cycle when the pump is on for on_time of it."""
    if not 0 < on_time < period:
        raise BlockError(f"on time {on_time:.3e} s is not inside the reference period")
    return density * on_time / period


def write_csv(path, frequency, density):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "current_a2_hz"])
        for hertz, value in zip(frequency, density):
            writer.writerow([f"{hertz:.6g}", f"{value:.4e}"])
