"""Loop filter elements and poles fitted to its simulated impedances."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from muntin.blockdeck import BlockError, read_complex

# icp is held at mid-level through this resistor, which the fit counts as a known element
HOLD_OHMS = 10e6
# the varactors' series resistance bends the curves above ten times fp3
FIT_STOP_HZ = 100e6
FIT_START_HZ = 1e3
TOLERANCE = 0.05
AC_FILE = "filter_ac.txt"


class FitError(BlockError):
    pass


@dataclass
class Elements:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float

    def poles(self):
        """Zero and the two upper poles in Hz, from the elements' own transimpedance."""
        numerator = [self.r1 * self.c1, 1.0]
        total = self.c1 + self.c2 + self.c3
        # denominator of vctrl/icp without the integrator, normalised to total capacitance
        a2 = self.r1 * self.c1 * self.r3 * self.c3 * self.c2 / total
        a1 = (self.r1 * self.c1 * (self.c2 + self.c3) + self.r3 * self.c3 * (self.c1 + self.c2)) / total
        roots = np.roots([a2, a1, 1.0])
        poles = np.sort(np.abs(roots)) / (2 * np.pi)
        return 1 / (2 * np.pi * numerator[0]), poles[0], poles[1]


# first-cut elements of the filter, a starting point for the fit only
START = Elements(6.0e3, 185e-12, 2.1e-12, 5.1e3, 2.6e-12)


def impedances(elements, frequency, hold=HOLD_OHMS):
    """Impedance at icp and transimpedance from icp to vctrl, ohms."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch1 = 1 / (elements.r1 + 1 / (s * elements.c1))
    branch3 = 1 / (elements.r3 + 1 / (s * elements.c3))
    z11 = 1 / (branch1 + s * elements.c2 + branch3 + 1 / hold)
    return z11, z11 / (1 + s * elements.r3 * elements.c3)


def fit_elements(frequency, z11, z21, start=START, hold=HOLD_OHMS):
    """R1, C1, C2, R3 and C3 from both impedances; C3 includes the varactors and wire."""
    frequency = np.asarray(frequency, dtype=float)
    z11 = np.asarray(z11, dtype=complex)
    z21 = np.asarray(z21, dtype=complex)
    if frequency.size < 10 or z11.shape != frequency.shape or z21.shape != frequency.shape:
        raise FitError("the filter fit needs at least ten points of both impedances")
    if np.any(z11 == 0) or np.any(z21 == 0):
        raise FitError("the filter impedances hold zeros")
    names = ["r1", "c1", "c2", "r3", "c3"]

    def residual(params):
        model = Elements(*np.exp(params))
        m11, m21 = impedances(model, frequency, hold)
        ratio = np.concatenate([np.log(m11 / z11), np.log(m21 / z21)])
        return np.concatenate([ratio.real, ratio.imag])

    initial = np.log([getattr(start, name) for name in names])
    result = least_squares(residual, initial, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > TOLERANCE:
        raise FitError(f"the filter fit left a log error of {worst:.3f}")
    return Elements(*np.exp(result.x))


def pole_model(params, omega):
    gain, zero, pole2, pole3 = np.exp(params)
    s = 1j * omega
    return gain * (1 + s / zero) / (s * (1 + s / pole2) * (1 + s / pole3))


def fit_poles(frequency, impedance):
    """Zero and poles in Hz of a transimpedance with an integrator, one zero and two poles."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    low = np.abs(impedance[0]) * omega[0]
    start = np.log([low, 2 * np.pi * 150e3, 2 * np.pi * 6e6, 2 * np.pi * 12e6])

    def residual(params):
        ratio = np.log(pole_model(params, omega) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, start)
    if not result.success or np.max(np.abs(residual(result.x))) > TOLERANCE:
        raise FitError("filter fit did not converge")
    gain, zero, pole2, pole3 = np.exp(result.x)
    pole2, pole3 = sorted([pole2, pole3])
    return zero / (2 * np.pi), pole2 / (2 * np.pi), pole3 / (2 * np.pi)


def deck(corner):
    """An .ac of the filter from icp, loaded by the pump, op-amp, released ladder and varactors."""
    lines = corner.preamble("loop filter from the pump output to the control voltage")
    lines += [
        "vvdda vdda 0 {vdd}",
        "ven en_s 0 {vdd}",
        "ren en_s en 1k",
        "voff off_s 0 0",
        "roff off_s off 1k",
        "vhigh high_s 0 {vdd}",
        "rhigh high_s high 1k",
        "",
        "* test current, and icp held at mid-level",
        "iin 0 icp dc 0 ac 1",
        f"rhold icp icp_ref {HOLD_OHMS:g}",
        "vhold icp_ref 0 {vdd/2}",
        "",
        "* filter, ladder released as in the closed loop",
        "xfilter icp vctrl c1top 0 filter",
        "xladder off off off off off off off vctrl c1top vdda 0 ladder",
        "",
        "* pump idle with its reference, and the op-amp on icp",
        "xbias en nbias pbias vdda 0 bias",
        "xref en nbias pbias iu vdda 0 pump_ref",
        "xdac off off off off off iu icp_ref vdda 0 pump_dac",
        "xpump off high off high icp_ref icp vdum vdda 0 pump",
        "xopamp icp vdum nbias pbias vdda 0 opamp",
        "",
        "* oscillator at rest, so the varactors load vctrl at mid-level",
        "xcore tankp tankn vctrl en nbias pbias vdda 0 vco_core",
        "xbank tankp tankn off off off off vdda 0 vco_bank",
        "xcoil tankp tankn ct coil",
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 20 1k 1g",
        f"wrdata {AC_FILE} v(icp) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(path):
    """Elements fitted to the written impedances, with the frequencies and impedances used."""
    columns = read_complex(path, ["v(icp)", "v(vctrl)"])
    frequency = columns["scale"].real
    keep = (frequency >= FIT_START_HZ) & (frequency <= FIT_STOP_HZ)
    return fit_elements(frequency[keep], columns["v(icp)"][keep], columns["v(vctrl)"][keep])


def write_csv(path, elements):
    zero, pole2, pole3 = elements.poles()
    rows = [("r1_ohm", elements.r1), ("c1_f", elements.c1), ("c2_f", elements.c2),
            ("r3_ohm", elements.r3), ("c3_f", elements.c3),
            ("fz_hz", zero), ("fp2_hz", pole2), ("fp3_hz", pole3)]
    with open(path, "w") as handle:
        handle.write("name,value\n")
        for name, value in rows:
            handle.write(f"{name},{value:.5e}\n")
