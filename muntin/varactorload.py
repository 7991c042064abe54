"""Load of the running oscillator on vctrl, from a small tone through R3."""

import math
from dataclasses import dataclass

import numpy as np

from muntin import tank, tuning
from muntin.blockdeck import BlockError, echoed

TONE_HZ = 20e6
# small beside the tank's swing, large beside the integration error of a period's mean
TONE_VOLTS = 10e-3
# the tank's common mode and the R3-C3 transient have died away by then
SETTLE = 100e-9
TONE_PERIODS = 2
STEP = 7e-12
MIN_PERIOD_MEANS = 20
# anything outside this is no load of a few varactor slices
LEAST_FARADS = 0.05e-12
MOST_FARADS = 20e-12
VALUES_FILE = "running_load_values.txt"
# the deck echoes each voltage to 10 uV
VOLTAGE_ROUNDING = 1e-5
SAVES = ["v(tankp)", "v(tankn)", "v(vctrl_core)", "i(vsense)"]


class LoadError(BlockError):
    pass


@dataclass
class Admittance:
    """Small-signal load at one frequency: capacitance in F and conductance in S."""

    capacitance: float
    conductance: float
    frequency: float


def deck(corner, name, band, vlock, rest_voltages=(), tone_hz=TONE_HZ, volts=TONE_VOLTS, settle=SETTLE,
         periods=TONE_PERIODS):
    """The oscillator at a band, ladder released, icp held at the lock voltage with a tone on it.

    The load at rest comes first, from an .ac at the tone's frequency about
    the operating point at the lock voltage and at each of rest_voltages,
    and then the transient with the tank running at the lock voltage.
    """
    stop = settle + periods / tone_hz
    voltages = [vlock] + list(rest_voltages)
    lines = corner.preamble("running oscillator's load on vctrl, a tone through r3")
    lines += tuning.oscillator_lines(corner.vdd, band, force=False)
    lines += [
        "* the filter's main node held at the lock voltage, with the tone from time zero",
        f"vhold icp 0 dc {vlock:.5f} sin({vlock:.5f} {volts:g} {tone_hz:g} 0)",
        "",
        ".ic v(tankp)=1.05 v(tankn)=0.95",
        "",
        ".control",
        "set noaskquit",
        "alter @vsense[acmag] = 1",
    ]
    for index, voltage in enumerate(voltages):
        lines += [
            f"alter vhold dc = {voltage:.5f}",
            f"ac lin 1 {tone_hz:g} {tone_hz:g}",
            "let load = imag(vsense#branch/v(vctrl_core))/(2*pi*frequency)",
            f"echo \"rest {index} {voltage:.5f} = $&load\" >> {VALUES_FILE}",
            "destroy all",
        ]
    lines += [
        f"alter vhold dc = {vlock:.5f}",
        "alter @vsense[acmag] = 0",
        f"save {' '.join(SAVES)}",
        f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}",
        "set filetype=binary",
        f"write {name}.raw {' '.join(SAVES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_rest(values_text, count):
    """Voltages and capacitances of the load at rest, in the deck's order, the lock voltage first."""
    try:
        found = echoed(values_text, "rest", count)
    except BlockError as error:
        raise LoadError(f"the load at rest: {error}") from error
    rows = sorted((int(index), float(voltage), value) for (index, voltage), value in found.items())
    if [row[0] for row in rows] != list(range(count)):
        raise LoadError(f"the loads at rest are not numbered 0 to {count - 1}")
    for _, voltage, value in rows:
        if not LEAST_FARADS <= value <= MOST_FARADS:
            raise LoadError(f"a load of {value * 1e12:.3f} pF at rest at {voltage:.3f} V is not a capacitance")
    return [row[1] for row in rows], [row[2] for row in rows]


def period_means(time, values, edges):
    """Mean of a sampled waveform, linear between samples, over each interval between successive edges."""
    steps = np.diff(time)
    total = np.concatenate([[0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)])
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    into = edges - time[index]
    rising = (values[index + 1] - values[index]) / steps[index]
    at_edges = total[index] + values[index] * into + rising * into**2 / 2
    return np.diff(at_edges) / np.diff(edges)


def _checked(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise LoadError(f"{name} must be a vector of two samples or more")
    if size is not None and values.size != size:
        raise LoadError(f"{name} holds {values.size} samples, the time {size}")
    if not np.all(np.isfinite(values)):
        raise LoadError(f"{name} holds values that are not finite")
    return values


def phasor(times, values, tone_hz):
    """Complex amplitude at the tone, a quadratic trend fitted beside it by least squares."""
    omega = 2 * math.pi * tone_hz
    centred = (times - times.mean()) / (times[-1] - times[0])
    design = np.column_stack([np.ones_like(times), centred, centred**2,
                              np.cos(omega * times), np.sin(omega * times)])
    weights, *_ = np.linalg.lstsq(design, values, rcond=None)
    return complex(weights[3], -weights[4])


def measure(time, tankp, tankn, voltage, current, tone_hz=TONE_HZ, start=SETTLE):
    """Running load from the current into the oscillator's vctrl pin and the voltage there.

    Both are averaged over whole tank periods, so that the varactors'
    current at the tank's own rate and its harmonics cancels, and the tone
    is then read from the largest whole number of its periods after start.
    A current that leads the voltage gives a positive capacitance.
    """
    time = _checked("time", time)
    if np.any(np.diff(time) <= 0):
        raise LoadError("the time does not rise")
    tankp, tankn, voltage, current = (_checked(name, values, time.size) for name, values in
                                      (("tankp", tankp), ("tankn", tankn), ("vctrl", voltage),
                                       ("current", current)))
    if not math.isfinite(tone_hz) or tone_hz <= 0:
        raise LoadError(f"tone frequency {tone_hz} is not positive")
    periods = math.floor((time[-1] - start) * tone_hz + 1e-6)
    if periods < 1:
        raise LoadError(f"the record holds {(time[-1] - start) * tone_hz:.2f} tone periods after "
                        f"{start * 1e9:.0f} ns, at least one is needed")

    edges = tank.crossings(time, tankp, tankn)
    edges = edges[(edges >= start) & (edges <= start + periods / tone_hz)]
    if edges.size < MIN_PERIOD_MEANS + 1:
        raise LoadError(f"the tank crossed zero {edges.size} times in the window, so it did not run")
    middle = (edges[:-1] + edges[1:]) / 2
    current_phasor = phasor(middle, period_means(time, current, edges), tone_hz)
    voltage_phasor = phasor(middle, period_means(time, voltage, edges), tone_hz)
    if abs(voltage_phasor) == 0:
        raise LoadError("the tone does not reach vctrl")
    admittance = current_phasor / voltage_phasor
    return Admittance(admittance.imag / (2 * math.pi * tone_hz), admittance.real, tone_hz)


def checked_load(load):
    """The load's capacitance, refused unless it is a plausible capacitance."""
    if not LEAST_FARADS <= load.capacitance <= MOST_FARADS:
        raise LoadError(f"a load of {load.capacitance * 1e12:.3f} pF on vctrl is not a varactor's capacitance")
    return load.capacitance


def read_run(vectors, tone_hz=TONE_HZ, start=SETTLE):
    missing = [name for name in ["time"] + SAVES if name not in vectors]
    if missing:
        raise LoadError(f"the run holds no {', '.join(missing)}")
    return measure(vectors["time"], vectors["v(tankp)"], vectors["v(tankn)"], vectors["v(vctrl_core)"],
                   vectors["i(vsense)"], tone_hz, start)


@dataclass
class Loads:
    """The running load at one lock voltage, and the load at rest at several."""

    running: float
    vlock: float
    voltages: list
    rest: list

    @property
    def rest_at_lock(self):
        return self.rest[0]

    def at(self, vctrl):
        """Running load at another lock voltage, the load at rest there scaled as at the measured one.

        The running load stays within a few percent of the load at rest,
        while both move by a factor of 1.7 over the control range, so the
        ratio is carried and the voltage's own rest load is read.
        """
        order = np.argsort(self.voltages)
        voltages = np.asarray(self.voltages)[order]
        if not voltages[0] - VOLTAGE_ROUNDING <= vctrl <= voltages[-1] + VOLTAGE_ROUNDING:
            raise LoadError(f"no load at rest was measured near {vctrl:.3f} V")
        rest = np.interp(vctrl, voltages, np.asarray(self.rest)[order])
        return float(self.running / self.rest_at_lock * rest)
