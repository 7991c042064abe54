"""Ripple of the control voltage at the reference frequency, and the spur that it gives."""

import numpy as np

from muntin.lock import MeasureError

POINTS_PER_CYCLE = 200


def tone(time, values, frequency, start, cycles):
    """Peak amplitude of the component at frequency over whole cycles from start.

    The samples are put on an even grid first, since a transient's steps are
    uneven, and a straight line is taken out, so that a slow drift of the
    control voltage leaks nothing into the tone.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("the ripple needs equal time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the ripple record holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"the window needs a positive frequency and whole cycles, not {frequency}, {cycles}")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")

    count = int(cycles) * POINTS_PER_CYCLE
    grid = start + np.arange(count) * (stop - start) / count
    sampled = np.interp(grid, time, values)
    line = np.polyfit(grid - start, sampled, 1)
    sampled = sampled - np.polyval(line, grid - start)
    phasor = np.sum(sampled * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(2 * np.abs(phasor) / count)


def spur_dbc(kvco, amplitude, reference):
    """Narrowband FM sideband of a tone of amplitude volts at the reference, Kvco in Hz/V."""
    for name, value in (("kvco", kvco), ("amplitude", amplitude), ("reference", reference)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be finite and positive, not {value}")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))
