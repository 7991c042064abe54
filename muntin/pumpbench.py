"""Reference spur at the loop's own state: the running tank's load on vctrl, each sample's lock and the pump in the modulator's pattern."""

from dataclasses import dataclass

import numpy as np

from muntin import charge, lockpoint, loopdeck, ripple, spur, tank
from muntin.lock import MeasureError

REF_PERIOD = 10e-9
CHANNEL = 23.6

# cells of pll_analog left out of each reduced top
DIVIDER = loopdeck.DIVIDER
PUMP_SIDE = ("pfd", "pump", "pump_ref", "pump_dac", "opamp", "filter", "ladder")
OSCILLATOR = ("vco_core", "vco_bank", "coil", "cml_buf", "div_buf")

OUTPUT_LOAD = loopdeck.OUTPUT_LOAD

# load run: a small tone on vctrl once the tank has reached its swing
TONE_HZ = 1 / REF_PERIOD
TONE_AMPLITUDE = 10e-3
LOAD_START = 10e-9
LOAD_CYCLES = 2
LOAD_RUN = LOAD_START + LOAD_CYCLES * REF_PERIOD
MIN_SWING = 0.4
# two MIM plates beside the tank give the plate's capacitance at the corner
PLATE_SIDES = (30.0, 15.0)

# The pump decks carry no oscillator, so 20 ps steps serve. At the default reltol a step
# that ended just short of an fdiv edge after a quiet stretch stopped runs with "timestep
# too small", at 8, 10 and 16 ps alike.
PUMP_STEP = 20e-12
PUMP_OPTIONS = ".option reltol=1e-4"
PUMP_SAVES = ["v(ref)", "v(fdiv)", "v(vctrl)", "v(xpll.icp)", "v(xpll.vdum)", "i(v.xpll.vsense)"]

# static sweep, fdiv source offsets from the reference's
SWEEP_STEPS = np.array([0.0, -0.1, 0.1, -0.25, 0.25, -0.5, 0.5, -0.8, 0.8, -1.2, 1.2]) * 1e-9
SWEEP_HOLD = 2
SWEEP_WARM = 4

# pattern: the preset settles through R3 and the tank's load in about 14 ns
WARM_CYCLES = 10
WINDOW_CYCLES = 30
LOCK_TOLERANCE = 5e-12
SLOPE_STEP = 10e-12


class PumpBenchError(Exception):
    pass


def top_without(text, cells):
    try:
        return loopdeck.top_without(text, cells)
    except ValueError as error:
        raise PumpBenchError(str(error)) from error


def sensed_pump(text):
    """The top with a zero-volt source between the pump's output and icp, for the pump's charge."""
    lines = text.splitlines()
    pumps = [index for index, line in enumerate(lines) if line.split()[:1] == ["xpump"]]
    if len(pumps) != 1:
        raise PumpBenchError("the top netlist has no single pump instance")
    words = lines[pumps[0]].split()
    if len(words) != 11 or words[6] != "icp" or words[-1] != "pump":
        raise PumpBenchError(f"unexpected pump instance: {lines[pumps[0]]}")
    words[6] = "icp_pump"
    lines[pumps[0]] = " ".join(words)
    lines.insert(pumps[0] + 1, "vsense icp_pump icp 0")
    return "\n".join(lines) + "\n"


def load_top(analog):
    return top_without(analog, PUMP_SIDE + DIVIDER)


def pump_top(analog):
    return sensed_pump(top_without(analog, OSCILLATOR + DIVIDER))


# running tank's load

def tone(vlock, amplitude=TONE_AMPLITUDE, frequency=TONE_HZ):
    return f"sin({vlock:.4f} {amplitude:g} {frequency:g})"


def load_lines(vlock, sides=PLATE_SIDES):
    """vctrl driven by a small tone, and MIM plates of known sides driven by the same tone."""
    lines = ["", "* tone on vctrl, and the plates that calibrate the MIM at the corner",
             f"vtone vctrl 0 {tone(vlock)}"]
    for index, side in enumerate(sides):
        lines += [f"vplate{index} plate{index} 0 {tone(vlock)}",
                  f"xplate{index} plate{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}"]
    return lines


def load_saves(sides=PLATE_SIDES):
    return (["v(vctrl)", "i(vtone)", "v(xpll.tankp)", "v(xpll.tankn)"]
            + [f"v(plate{index})" for index in range(len(sides))]
            + [f"i(vplate{index})" for index in range(len(sides))])


def _waveforms(time, *values):
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(value, dtype=float) for value in values]
    if time.ndim != 1 or time.size < 2 or any(array.shape != time.shape for array in arrays):
        raise MeasureError("the waveforms need equal time and value vectors")
    if not all(np.all(np.isfinite(array)) for array in [time] + arrays):
        raise MeasureError("a waveform holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return [time] + arrays


def _integral(time, values):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])


@dataclass
class Load:
    capacitance: float
    conductance: float
    current: float


def admittance(time, voltage, current, frequency, start, cycles, points_per_cycle=200):
    """Capacitance, conductance and dc current of a load driven by a tone, current into the load.

    The charge that has flowed is fitted over whole cycles of the tone to
    C.v + G.integral(v - v0) + I.t + q0. The charge is integrated from the
    simulator's own points, so the tank's ripple in the current, at some
    twenty times the tone, is neither aliased by the resampling nor seen in
    the fit.
    """
    time, voltage, current = _waveforms(time, voltage, current)
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"the fit needs a positive frequency and whole cycles, not {frequency}, {cycles}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")

    count = int(cycles) * points_per_cycle
    grid = start + np.arange(count + 1) * (stop - start) / count
    sampled = np.interp(grid, time, voltage)
    if np.ptp(sampled) <= 0:
        raise MeasureError("the tone did not move the voltage")

    # the mean over whole cycles keeps the conductance's term apart from the dc current's
    level = np.mean(sampled[:-1])
    flux = np.interp(grid, time, _integral(time, voltage - level))
    design = np.column_stack([sampled - level, flux, grid - start, np.ones(grid.size)])
    solution, *_ = np.linalg.lstsq(design, np.interp(grid, time, _integral(time, current)), rcond=None)
    capacitance, conductance, dc, _ = solution
    return Load(float(capacitance), float(conductance), float(dc))


@dataclass
class Plate:
    """cap_mim_m3_1 at the corner: capacitance per area and the growth of each side."""

    per_area: float
    side_growth: float

    def side_for(self, capacitance):
        side = np.sqrt(capacitance / self.per_area) - self.side_growth
        if not 1 < side < 200:
            raise PumpBenchError(f"a square plate of {capacitance * 1e12:.3f} pF has a side of {side:.2f} um")
        return float(side)


def plate(sides, capacitances):
    """The MIM model from two square plates, C = per_area (side + growth)^2."""
    (first, second), (c_first, c_second) = sides, capacitances
    if first == second or c_first <= 0 or c_second <= 0:
        raise PumpBenchError("the plate calibration needs two positive capacitances of unequal sides")
    root = (np.sqrt(c_first) - np.sqrt(c_second)) / (first - second)
    if root <= 0:
        raise PumpBenchError("the larger plate measured the smaller capacitance")
    per_area = root**2
    return Plate(float(per_area), float(np.sqrt(c_first / per_area) - first))


def tank_load_lines(capacitance, plate_model):
    side = plate_model.side_for(capacitance)
    return ["", "* running tank's load on vctrl, from the load run",
            f"xtank_load vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"]


@dataclass
class TankLoad:
    load: Load
    plate: Plate
    period: float


def load_deck(bench, top, band, code, vlock):
    """The oscillator at the calibrated band with vctrl held at the lock voltage plus a small tone."""
    body = load_lines(vlock) + [loopdeck.KICK] + OUTPUT_LOAD
    return loopdeck.Deck("load", bench.header, bench.netlist, bench.vdd, loopdeck.controls(band, code=code), body,
                         LOAD_RUN, saves=load_saves(), top=top)


def measure_load(vectors, sides=PLATE_SIDES):
    """Tank load, plate model and tank period from the load run; ngspice's source current flows out of the load."""
    time = vectors["time"]
    load = admittance(time, vectors["v(vctrl)"], -vectors["i(vtone)"], TONE_HZ, LOAD_START, LOAD_CYCLES)
    plates = [admittance(time, vectors[f"v(plate{index})"], -vectors[f"i(vplate{index})"], TONE_HZ,
                         LOAD_START, LOAD_CYCLES).capacitance for index in range(len(sides))]
    frequency = tank.frequency(time, vectors["v(xpll.tankp)"], vectors["v(xpll.tankn)"], LOAD_START, MIN_SWING)
    if not 0 < load.capacitance < 20e-12:
        raise PumpBenchError(f"the tank's load on vctrl reads {load.capacitance * 1e12:.3f} pF")
    return TankLoad(load, plate(sides, plates), 1 / frequency)


# pump decks

def vectors_of(run):
    """A pump run's vectors under the names that the charge measure reads."""
    vectors = dict(run.vectors)
    if "i(v.xpll.vsense)" not in vectors:
        raise PumpBenchError("the pump run holds no pump current")
    vectors["i(vsense)"] = vectors["i(v.xpll.vsense)"]
    return vectors


def pump_deck(bench, name, top, band, code, vlock, reference, feedback, width, tank_lines):
    """The loop without oscillator and divider, ref and fdiv driven at given edges, vctrl carrying the tank's load."""
    vdd = bench.vdd
    reference_source = charge.pulse_pwl(reference, vdd, REF_PERIOD / 2 - 2 * charge.EDGE)
    feedback_source = charge.pulse_pwl(feedback, vdd, width)
    preset = [line for line in loopdeck.preset_lines(vlock) if line != loopdeck.KICK]
    body = ([PUMP_OPTIONS] + loopdeck.reference_lines(reference_source)
            + loopdeck.clock_lines("fdiv", feedback_source) + preset + list(tank_lines))
    levels = loopdeck.controls(band, code=code, pump=True)
    return loopdeck.Deck(name, bench.header, bench.netlist, vdd, levels, body, reference[-1] + REF_PERIOD,
                         step=PUMP_STEP, saves=PUMP_SAVES, top=top)


def sweep_edges():
    return charge.sweep_edges(SWEEP_STEPS, hold=SWEEP_HOLD, warm=SWEEP_WARM)


@dataclass
class Sweep:
    table: spur.ChargeTable
    skew: float


def measure_sweep(vectors, vdd, measured, steps=SWEEP_STEPS):
    """Charge table against the phase error at the detector's pins, and the drivers' skew from source to pin."""
    errors, charges = charge.measure(vectors, vdd, measured)
    skew = errors - steps
    if np.ptp(skew) > 20e-12:
        raise PumpBenchError(f"the drivers' skew moves by {np.ptp(skew) * 1e12:.1f} ps over the sweep")
    return Sweep(spur.ChargeTable(errors, charges), float(np.median(skew)))


@dataclass
class Pattern:
    phase: np.ndarray

    @property
    def window(self):
        return self.phase[WARM_CYCLES:]


def pattern(channel=CHANNEL):
    """The modulator's quantisation phase over the busiest window and the warm cycles that lead into it."""
    skip = charge.busiest_window(channel, WINDOW_CYCLES)
    if skip < WARM_CYCLES:
        raise PumpBenchError("the busiest window leaves no room for the warm cycles")
    return Pattern(charge.quantisation_phase(channel, WARM_CYCLES + WINDOW_CYCLES, skip=skip - WARM_CYCLES))


def pattern_edges(phase, source_offset, start=5e-9):
    reference = start + REF_PERIOD * np.arange(phase.size)
    return reference, reference + source_offset + phase


def lock_slope(table, offset, phase, step=SLOPE_STEP):
    """Change of the mean charge a cycle over the pattern with the offset (C/s)."""
    return (lockpoint.mean_charge(table, offset + step, phase)
            - lockpoint.mean_charge(table, offset - step, phase)) / (2 * step)


@dataclass
class PatternRun:
    offset: float
    mean_charge: float
    error: float
    amplitude: float


def measure_pattern(vectors, vdd, reference, phase, slope):
    """Lock offset at the pins, mean charge a cycle, its offset error and the 100 MHz tone of vctrl over the window."""
    cycles = np.arange(WARM_CYCLES, WARM_CYCLES + WINDOW_CYCLES)
    errors, charges = charge.measure(vectors, vdd, cycles)
    mean = float(np.mean(charges))
    if slope <= 0:
        raise PumpBenchError(f"the charge falls as fdiv comes later ({slope * 1e6:.1f} uA)")
    start = reference[WARM_CYCLES] - REF_PERIOD / 2
    amplitude = ripple.tone(vectors["time"], vectors["v(vctrl)"], 1 / REF_PERIOD, start, WINDOW_CYCLES)
    return PatternRun(float(np.mean(errors - phase[cycles])), mean, mean / slope, amplitude)
