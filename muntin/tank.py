"""Oscillator frequency and period from a differential tank waveform."""

import numpy as np

from muntin.lock import MeasureError, rising_edges


def crossings(time, positive, negative):
    return rising_edges(time, np.asarray(positive) - np.asarray(negative), 0.0)


def frequency(time, positive, negative, start, min_swing, min_cycles=10):
    """Mean frequency after start, refusing a tank that has not started."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    late = time > start
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"no samples after {start:.3e} s")
    swing = np.ptp(differential[late])
    edges = rising_edges(time, differential, 0.0)
    edges = edges[edges > start]
    if swing < min_swing or edges.size < min_cycles:
        raise MeasureError(f"the oscillator did not run: {swing:.3f} V swing, {edges.size} edges")
    return (edges.size - 1) / (edges[-1] - edges[0])
