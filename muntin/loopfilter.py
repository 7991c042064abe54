"""Loop filter elements and poles fitted to its simulated impedances."""

from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from muntin.blockdeck import BlockError, read_complex

DECK = Path(__file__).resolve().parents[1] / "benches" / "filter.sp"
# the deck holds icp at mid-level through an inductor that is open at every ac frequency
HOLD_OHMS = np.inf
# the top of the jitter band; above it the lumped R3 and C3 fit the deck less closely
FIT_STOP_HZ = 40e6
FIT_START_HZ = 1e3
TOLERANCE = 0.05
AC_FILE = "filter_ac.txt"
# the leak on icp is fitted within these bounds (S)
LEAK_START = 1e-9
LEAK_FLOOR = 1e-15
LEAK_CEILING = 1e-5
# the running load is measured with a tone at this frequency, so the load at rest is quoted there too
REST_HZ = 20e6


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

    def loaded(self, capacitance):
        """The same filter with a load beside C3, as the loop sees it."""
        return replace(self, c3=self.c3 + capacitance)


# first-cut elements of the filter, a starting point for the fit only
START = Elements(6.0e3, 185e-12, 2.1e-12, 5.1e3, 0.45e-12)


def impedances(elements, frequency, hold=HOLD_OHMS, load=0.0):
    """Impedance at icp and transimpedance from icp to vctrl, ohms.

    load is an admittance on vctrl beside C3, one value or one a frequency.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    at_vctrl = s * elements.c3 + load
    branch1 = 1 / (elements.r1 + 1 / (s * elements.c1))
    branch3 = at_vctrl / (1 + elements.r3 * at_vctrl)
    z11 = 1 / (branch1 + s * elements.c2 + branch3 + 1 / hold)
    return z11, z11 / (1 + elements.r3 * at_vctrl)


def fit_elements(frequency, z11, z21, start=START, hold=HOLD_OHMS, load=0.0):
    """R1, C1, C2, R3 and C3 from both impedances, with a known admittance on vctrl beside C3."""
    return _fit(frequency, z11, z21, start, load, hold)[0]


def fit_with_leak(frequency, z11, z21, start=START, load=0.0):
    """The elements and the conductance from icp to a fixed level, fitted together.

    The idle pump, op-amp and released ladder leave a conductance on icp,
    about 60 nS at ff, 125 C and 1.71 V, that shows as a phase error of C1 at the
    sweep's low end.
    """
    return _fit(frequency, z11, z21, start, load, None)


def _fit(frequency, z11, z21, start, load, hold):
    frequency = np.asarray(frequency, dtype=float)
    z11 = np.asarray(z11, dtype=complex)
    z21 = np.asarray(z21, dtype=complex)
    if frequency.size < 10 or z11.shape != frequency.shape or z21.shape != frequency.shape:
        raise FitError("the filter fit needs at least ten points of both impedances")
    if np.any(z11 == 0) or np.any(z21 == 0):
        raise FitError("the filter impedances hold zeros")
    names = ["r1", "c1", "c2", "r3", "c3"]

    def residual(params):
        model = Elements(*np.exp(params[:5]))
        shunt = hold if hold is not None else 1 / np.exp(params[5])
        m11, m21 = impedances(model, frequency, shunt, load)
        ratio = np.concatenate([np.log(m11 / z11), np.log(m21 / z21)])
        return np.concatenate([ratio.real, ratio.imag])

    initial = list(np.log([getattr(start, name) for name in names]))
    bounds = (-np.inf, np.inf)
    if hold is None:
        initial.append(np.log(LEAK_START))
        bounds = ([-np.inf] * 5 + [np.log(LEAK_FLOOR)], [np.inf] * 5 + [np.log(LEAK_CEILING)])
    result = least_squares(residual, initial, x_scale=1.0, xtol=1e-12, ftol=1e-12, bounds=bounds)
    worst = np.max(np.abs(residual(result.x)))
    if not result.success or worst > TOLERANCE:
        raise FitError(f"the filter fit left a log error of {worst:.3f}")
    leak = float(np.exp(result.x[5])) if hold is None else 0.0
    return Elements(*np.exp(result.x[:5])), leak


def deck(corner):
    """The filter bench's own deck, with the corner's models and cells in place of its title."""
    try:
        lines = DECK.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{DECK}: cannot read ({error.strerror})") from error
    return "\n".join(corner.preamble(lines[0]) + lines[1:]) + "\n"


@dataclass
class Measured:
    """Fitted elements, C3 the filter's own, and the oscillator's load on vctrl at rest."""

    elements: Elements
    frequency: np.ndarray
    load: np.ndarray
    leak: float = 0.0

    def rest_load(self, frequency=REST_HZ):
        """Capacitance of the oscillator's load at rest, from its admittance at one frequency."""
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise FitError(f"{frequency:g} Hz lies outside the filter's sweep")
        susceptance = np.interp(np.log(frequency), np.log(self.frequency), self.load.imag)
        return float(susceptance / (2 * np.pi * frequency))


def measure(path):
    """Elements fitted to the written impedances, the oscillator's measured admittance counted apart."""
    columns = read_complex(path, ["v(icp)", "v(vctrl)", "i(vsense)"])
    frequency = columns["scale"].real
    keep = (frequency >= FIT_START_HZ) & (frequency <= FIT_STOP_HZ)
    if np.any(columns["v(vctrl)"][keep] == 0):
        raise FitError(f"{path}: v(vctrl) holds zeros")
    load = columns["i(vsense)"][keep] / columns["v(vctrl)"][keep]
    elements, leak = fit_with_leak(frequency[keep], columns["v(icp)"][keep], columns["v(vctrl)"][keep], load=load)
    measured = Measured(elements, frequency[keep], load, leak)
    rest = measured.rest_load()
    if not 0 < rest < 1e-10:
        raise FitError(f"{path}: the oscillator's load of {rest:.3e} F at rest is not a capacitance")
    return measured


def write_csv(path, elements, load):
    """Elements, the oscillator's load counted in C3, and the poles with it."""
    zero, pole2, pole3 = elements.loaded(load).poles()
    rows = [("r1_ohm", elements.r1), ("c1_f", elements.c1), ("c2_f", elements.c2),
            ("r3_ohm", elements.r3), ("c3_f", elements.c3), ("load_f", load),
            ("fz_hz", zero), ("fp2_hz", pole2), ("fp3_hz", pole3)]
    with open(path, "w") as handle:
        handle.write("name,value\n")
        for name, value in rows:
            handle.write(f"{name},{value:.5e}\n")


def report_lines(elements, load, prefix="filter_"):
    """Elements and the zero and poles with a load on vctrl, one `name = number` line each."""
    zero, pole2, pole3 = elements.loaded(load).poles()
    return [f"{prefix}r1_kohm = {elements.r1 / 1e3:.3f}",
            f"{prefix}c1_pf = {elements.c1 * 1e12:.2f}",
            f"{prefix}c2_pf = {elements.c2 * 1e12:.3f}",
            f"{prefix}r3_kohm = {elements.r3 / 1e3:.3f}",
            f"{prefix}c3_pf = {elements.c3 * 1e12:.3f}",
            f"{prefix}fz_khz = {zero / 1e3:.1f}",
            f"{prefix}fp2_mhz = {pole2 / 1e6:.2f}",
            f"{prefix}fp3_mhz = {pole3 / 1e6:.2f}"]
