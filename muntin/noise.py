"""Output phase noise of the loop by source, and its integrated jitter.

Every spectrum here is one-sided, S_phi in rad^2/Hz at the oscillator, whose
integral over positive offsets is the phase variance, and L(f) = S_phi / 2.
A sequence of variance v at the reference rate has a one-sided density of
2 v / fref, because both sidebands of each offset fold onto it.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import welch

from muntin.loopmodel import ModelError, impedance, open_loop
from muntin.mash import sequence

BOLTZMANN = 1.380649e-23
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 40e6
GRID_POINTS = 4000
MIN_CHARGE_SAMPLES = 32


# transfers to the output phase

def reference_transfer(loop, frequency):
    """Output phase in rad per second of fdiv (or reference) edge displacement."""
    gain = open_loop(loop, frequency)
    return 2 * np.pi * loop.f_osc * gain / (1 + gain)


def current_transfer(loop, frequency):
    """Output phase in rad per ampere of noise current at the pump output."""
    return vctrl_transfer(loop, frequency) * impedance(loop, frequency)


def vctrl_transfer(loop, frequency):
    """Output phase in rad per volt at vctrl."""
    frequency = np.asarray(frequency, dtype=float)
    return loop.kvco / (1j * frequency) / (1 + open_loop(loop, frequency))


def oscillator_transfer(loop, frequency):
    return 1 / (1 + open_loop(loop, frequency))


def _frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ModelError("offsets must be finite and positive")
    return frequency


# sources, each S_phi at the output in rad^2/Hz

def modulator(loop, frequency, order=3):
    """MASH quantisation through the divider.

    The fdiv displacement is T_osc * (1 - z^-1)^(order-1) e with e uniform
    of variance 1/12 at the reference rate.
    """
    frequency = _frequency(frequency)
    t_osc = loop.ref_period / loop.n
    shaping = (2 * np.sin(np.pi * frequency / loop.ref_hz)) ** (2 * (order - 1))
    displacement = 2 * t_osc**2 / 12 * shaping / loop.ref_hz
    return np.abs(reference_transfer(loop, frequency)) ** 2 * displacement


def charge_spectrum(charges, ref_hz, frequency):
    """One-sided current density in A^2/Hz of a charge error sequence, one value per reference cycle.

    Welch's estimate of the sequence, less its mean, is held flat below its
    lowest bins, because a few hundred cycles resolve no lower than a few
    hundred kHz and the folded noise is white there.
    """
    charges = np.asarray(charges, dtype=float)
    if charges.ndim != 1 or charges.size < MIN_CHARGE_SAMPLES:
        raise ModelError(f"the charge error sequence needs at least {MIN_CHARGE_SAMPLES} cycles")
    if not np.all(np.isfinite(charges)):
        raise ModelError("the charge error sequence holds values that are not finite")
    bins, density = welch(charges, fs=ref_hz, nperseg=charges.size // 2, detrend="constant")
    current = density[1:] * ref_hz**2
    bins = bins[1:]
    floor = current[:3].mean()
    return np.where(frequency < bins[0], floor, np.interp(frequency, bins, current))


def extend_charges(errors, charges, channel, offset_s, ref_hz, cycles=16384, start=0, seed=1):
    """A long charge error sequence from a short measured one, for the folded noise at low offsets.

    A few hundred measured cycles resolve the spectrum no lower than a few
    hundred kHz and read the level there about half too low. The charge
    error is fitted by least squares to the phase error of its own cycle
    and of the cycle before (e, |e|, e^2 of each), which holds the pump's
    slope mismatch and the dummy node's memory. The fit is then run on the
    modulator's own phase sequence past the pipeline's fill (cycles from
    start on), and what it leaves unexplained is added back, drawn from its
    own residuals with a fixed seed. Note that the modulator's pattern at a
    channel wanders, so stretches of 16k cycles differ by up to a third in
    their folded noise.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or errors.size < MIN_CHARGE_SAMPLES:
        raise ModelError(f"the fit needs equal error and charge sequences of at least {MIN_CHARGE_SAMPLES} cycles")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ModelError("the error or charge sequence holds values that are not finite")
    scale = np.max(np.abs(errors))
    if scale == 0:
        raise ModelError("the phase errors never move, so nothing can be fitted")

    def features(phase):
        now, before = phase[1:] / scale, phase[:-1] / scale
        return np.column_stack([np.ones_like(now), now, np.abs(now), now**2,
                                before, np.abs(before), before**2])

    design = features(errors)
    weights, *_ = np.linalg.lstsq(design, charges[1:], rcond=None)
    leftover = charges[1:] - design @ weights

    moduli = sequence(channel, start + cycles + 1)
    phase = offset_s + np.concatenate([[0.0], np.cumsum(moduli[:-1] - channel)]) / (channel * ref_hz)
    phase = phase[start:]
    rng = np.random.default_rng(seed)
    return features(phase) @ weights + rng.choice(leftover, size=cycles)


def folded(loop, frequency, charges):
    """Modulator noise folded by the pump's nonlinearity, from its measured charge errors."""
    frequency = _frequency(frequency)
    current = charge_spectrum(charges, loop.ref_hz, frequency)
    return np.abs(current_transfer(loop, frequency)) ** 2 * current


def oscillator(loop, frequency, l_1mhz_dbc, flicker_corner_hz=0.0):
    """Free-running oscillator, L(f) given at 1 MHz in the 1/f^2 region, 1/f^3 below the corner."""
    frequency = _frequency(frequency)
    if not math.isfinite(l_1mhz_dbc) or not math.isfinite(flicker_corner_hz) or flicker_corner_hz < 0:
        raise ModelError("the oscillator's phase noise figures are not finite")
    free = 2 * 10 ** (l_1mhz_dbc / 10) * (1e6 / frequency) ** 2 * (1 + flicker_corner_hz / frequency)
    return np.abs(oscillator_transfer(loop, frequency)) ** 2 * free


def pump(loop, frequency, current_psd, duty=1.0):
    """Pump output current noise, current_psd in A^2/Hz while it conducts for a fraction duty."""
    frequency = _frequency(frequency)
    density = current_psd(frequency) if callable(current_psd) else np.full_like(frequency, current_psd)
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0) or not 0 <= duty <= 1:
        raise ModelError("the pump noise density or duty is invalid")
    return np.abs(current_transfer(loop, frequency)) ** 2 * density * duty


def resistor_r1(loop, frequency, temperature_c=27.0):
    """Thermal noise of R1, in series with C1."""
    frequency = _frequency(frequency)
    s = 2j * np.pi * frequency
    to_vctrl = s * loop.c1 / (1 + s * loop.r1 * loop.c1) * impedance(loop, frequency)
    return _thermal(loop.r1, temperature_c) * np.abs(vctrl_transfer(loop, frequency) * to_vctrl) ** 2


def resistor_r3(loop, frequency, temperature_c=27.0):
    """Thermal noise of R3, in series between icp and vctrl."""
    frequency = _frequency(frequency)
    s = 2j * np.pi * frequency
    behind = 1 / (s * loop.c1 / (1 + s * loop.r1 * loop.c1) + s * loop.c2)
    to_vctrl = 1 / (1 + s * loop.c_vctrl * (behind + loop.r3))
    return _thermal(loop.r3, temperature_c) * np.abs(vctrl_transfer(loop, frequency) * to_vctrl) ** 2


def _thermal(resistance, temperature_c):
    kelvin = temperature_c + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ModelError(f"temperature {temperature_c} C is not physical")
    return 4 * BOLTZMANN * kelvin * resistance


def edges(loop, frequency, rms_s):
    """Divider and PFD jitter, white and independent from edge to edge."""
    frequency = _frequency(frequency)
    if not math.isfinite(rms_s) or rms_s < 0:
        raise ModelError(f"edge jitter {rms_s} s is invalid")
    return np.abs(reference_transfer(loop, frequency)) ** 2 * 2 * rms_s**2 / loop.ref_hz


def conduction_duty(channel, offset_s, reset_s, ref_hz, cycles=4096):
    """Mean fraction of a reference period in which the pump conducts.

    Each cycle it conducts for the phase error, the static offset plus the
    modulator's quantisation phase, and both halves conduct for the reset
    pulse.
    """
    moduli = sequence(channel, cycles)
    quantisation = np.concatenate([[0.0], np.cumsum(moduli[:-1] - channel)]) / (channel * ref_hz)
    return float(np.mean(np.abs(offset_s + quantisation) + reset_s) * ref_hz)


# sum

@dataclass
class Sources:
    """Measured inputs of the noise sum; a source left as None is not counted.

    charges: the pump's charge error per reference cycle in C.
    l_1mhz_dbc, flicker_corner_hz: the oscillator's free-running phase noise.
    pump_psd (A^2/Hz) and pump_duty: the pump's output noise while it conducts.
    edge_rms_s: divider and PFD jitter per edge.
    """

    charges: np.ndarray | None = None
    l_1mhz_dbc: float | None = None
    flicker_corner_hz: float = 0.0
    pump_psd: float | None = None
    pump_duty: float = 1.0
    edge_rms_s: float | None = None
    temperature_c: float = 27.0
    modulator: bool = True
    resistors: bool = True


@dataclass
class NoiseSum:
    offsets: np.ndarray
    spectra: dict
    jitter: dict

    @property
    def total_jitter(self):
        return math.sqrt(sum(value**2 for value in self.jitter.values()))

    @property
    def total_spectrum(self):
        return sum(self.spectra.values())


def _spectra(loop, frequency, sources):
    spectra = {}
    if sources.modulator:
        spectra["modulator"] = modulator(loop, frequency)
    if sources.charges is not None:
        spectra["folded"] = folded(loop, frequency, sources.charges)
    if sources.l_1mhz_dbc is not None:
        spectra["oscillator"] = oscillator(loop, frequency, sources.l_1mhz_dbc, sources.flicker_corner_hz)
    if sources.pump_psd is not None:
        spectra["pump"] = pump(loop, frequency, sources.pump_psd, sources.pump_duty)
    if sources.resistors:
        spectra["r1"] = resistor_r1(loop, frequency, sources.temperature_c)
        spectra["r3"] = resistor_r3(loop, frequency, sources.temperature_c)
    if sources.edge_rms_s is not None:
        spectra["edges"] = edges(loop, frequency, sources.edge_rms_s)
    if not spectra:
        raise ModelError("no noise source was given")
    return spectra


def jitter_of(loop, frequency, spectrum):
    """Rms jitter in seconds of a one-sided S_phi over the given offsets."""
    return math.sqrt(np.trapezoid(spectrum, frequency)) / (2 * np.pi * loop.f_osc)


def noise_sum(loop, sources, offsets=None, low_hz=JITTER_LOW_HZ, high_hz=JITTER_HIGH_HZ):
    """Spectra on the offsets and the jitter of each source from low_hz to high_hz."""
    if high_hz >= loop.ref_hz / 2:
        raise ModelError("the jitter band must stay below half the reference frequency")
    grid = np.geomspace(low_hz, high_hz, GRID_POINTS)
    jitter = {name: jitter_of(loop, grid, spectrum)
              for name, spectrum in _spectra(loop, grid, sources).items()}
    offsets = np.geomspace(1e3, high_hz, 200) if offsets is None else _frequency(offsets)
    return NoiseSum(offsets, _spectra(loop, offsets, sources), jitter)


def report_lines(result):
    """Figures of the noise sum, one `name = number` line each."""
    lines = [f"jitter_{name}_ps = {value * 1e12:.3f}" for name, value in result.jitter.items()]
    lines.append(f"jitter_ps = {result.total_jitter * 1e12:.3f}")
    return lines


def write_csv(path, result):
    """L(f) in dBc/Hz by source and in total, the file that the phase noise plot reads."""
    names = list(result.spectra)
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + names + ["total"])
        total = result.total_spectrum
        for index, offset in enumerate(result.offsets):
            levels = [10 * np.log10(result.spectra[name][index] / 2) for name in names]
            levels.append(10 * np.log10(total[index] / 2))
            writer.writerow([f"{offset:.6e}"] + [f"{level:.3f}" for level in levels])
