"""Fractional spurs from the cycle-by-cycle loop with the modulator's own sequence."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.signal.windows import flattop

from muntin.loopmodel import ModelError, simulate
from muntin.mash import sequence

# a fraction of 2^-10 just above an integer channel puts the first spur at 97.7 kHz, well inside the loop
NEAR_INTEGER_CHANNEL = 24 + 2**-10
SETTLE_CYCLES = 1000
RECORD_CYCLES = 8192
SPUR_HIGH_HZ = 40e6
MIN_RECORD = 256


class ChargeTable:
    """The pump's net charge per cycle in C against the phase error in s, linear between points."""

    def __init__(self, errors, charges):
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
        if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
            raise ModelError("the charge table needs equal error and charge vectors of two points or more")
        if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
            raise ModelError("the charge table holds values that are not finite")
        order = np.argsort(errors)
        errors, charges = errors[order], charges[order]
        if np.any(np.diff(errors) <= 0):
            raise ModelError("the charge table repeats a phase error")
        self.errors = errors
        self.charges = charges

    def __call__(self, error):
        if not self.errors[0] <= error <= self.errors[-1]:
            raise ModelError(f"phase error {error * 1e9:.3f} ns lies outside the charge table's "
                             f"{self.errors[0] * 1e9:.2f} to {self.errors[-1] * 1e9:.2f} ns")
        return float(np.interp(error, self.errors, self.charges))


@dataclass
class Spur:
    """The largest spur, and the median level midway between the spurs.

    The folded noise of a deterministic run is spread over every bin, so a
    spur that stands less than a few dB above floor_dbc is noise in the
    window's main lobe and its level is an upper bound. A longer record
    lowers the floor by 3 dB for each doubling and leaves a real tone where
    it is.
    """

    dbc: float
    offset_hz: float
    floor_dbc: float
    frequencies: np.ndarray
    levels_dbc: np.ndarray


def tone_levels(phase, sample_hz, frequencies):
    """Sideband level in dBc at each frequency of a phase record in rad.

    A flat-top window read at the exact frequency gives a tone's amplitude
    within a few hundredths of a dB wherever it falls between bins. A tone
    of peak deviation beta gives two sidebands of beta/2 each. Noise inside
    the window's main lobe reads too, so a level is an upper bound.
    """
    phase = np.asarray(phase, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if phase.ndim != 1 or phase.size < MIN_RECORD or not np.all(np.isfinite(phase)):
        raise ModelError("the phase record is too short or not finite")
    if frequencies.size == 0 or np.any(frequencies <= 0) or np.any(frequencies >= sample_hz / 2):
        raise ModelError("tone frequencies must lie between zero and half the sample rate")
    window = flattop(phase.size, sym=False)
    samples = (phase - phase.mean()) * window
    index = np.arange(phase.size)
    amplitude = np.array([2 * abs(np.exp(-2j * np.pi * f / sample_hz * index) @ samples) / window.sum()
                          for f in frequencies])
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / 2)


def spur_offsets(channel, ref_hz, high_hz):
    """Offsets of the fractional spurs, every multiple of the channel's fraction times fref."""
    fraction = channel - np.floor(channel)
    step = min(fraction, 1 - fraction) * ref_hz
    if step <= 0:
        raise ModelError(f"channel {channel} has no fraction")
    return step * np.arange(1, int(high_hz / step) + 1)


def fractional_spur(loop, charge, channel=NEAR_INTEGER_CHANNEL, sink=0.0,
                    settle_cycles=SETTLE_CYCLES, record_cycles=RECORD_CYCLES, high_hz=SPUR_HIGH_HZ):
    """Largest fractional spur of the output phase at a channel, the pump's charge given per cycle.

    loop.n is replaced by the channel, and sink (A) is drawn from vctrl.
    The run starts at zero phase error and the first settle_cycles are
    dropped.
    """
    at_channel = replace(loop, n=channel)
    cycles = settle_cycles + record_cycles
    run = simulate(at_channel, cycles, moduli=sequence(channel, cycles), charge=charge, sink=sink)
    phase = -2 * np.pi * at_channel.f_osc * run.displacement[settle_cycles:]
    frequencies = spur_offsets(channel, loop.ref_hz, high_hz)
    levels = tone_levels(phase, loop.ref_hz, frequencies)
    between = tone_levels(phase, loop.ref_hz, frequencies - frequencies[0] / 2)
    worst = int(np.argmax(levels))
    return Spur(float(levels[worst]), float(frequencies[worst]), float(np.median(between)), frequencies, levels)
