"""The oscillator's start-up from its operating point, one value per reference cycle.

A transistor run starts the tank from its dc operating point, and the
oscillator's bias nodes then settle for several hundred nanoseconds. With
the filter's main node held by an ideal source and R3 between it and
vctrl, the source's current is what the oscillator draws from vctrl (the
sink), and the change of its frequency that the change of vctrl does not
explain is its drift. The phase-domain model takes both as inputs, cycle
by cycle, so that it starts from the same state as a closed-loop run of
the same deck.
"""

from dataclasses import dataclass

import numpy as np

from muntin import tank
from muntin.lock import MeasureError

# the final frequency is the mean over the last cycles of the record
FINAL_WINDOW = 0.3e-6
MIN_CROSSINGS = 10


@dataclass
class Startup:
    """sink in A drawn from vctrl and drift in Hz at a given vctrl, per cycle.

    final_hz, final_sink and final_vctrl are the means over the final
    window, where the drift is zero on average.
    """

    times: np.ndarray
    sink: np.ndarray
    drift: np.ndarray
    final_hz: float
    final_sink: float
    final_vctrl: float


def window_means(time, values, starts, stops):
    """Time averages of a waveform over each [start, stop], from its running integral."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform needs rising times and one value for each")
    if np.any(stops <= starts) or starts.min() < time[0] or stops.max() > time[-1]:
        raise MeasureError("an averaging window lies outside the record or is empty")
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])

    # the integral up to a point inside a step, with the waveform linear across it
    def integral(at):
        index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, time.size - 2)
        width = at - time[index]
        slope = (values[index + 1] - values[index]) / (time[index + 1] - time[index])
        return running[index] + width * (values[index] + slope * width / 2)
    return (integral(stops) - integral(starts)) / (stops - starts)


def measure(time, tankp, tankn, vctrl, source_current, edges, period, kvco):
    """Sink and drift in the cycle about each reference edge of the closed-loop run.

    source_current is the holding source's current as ngspice gives it,
    positive into its positive node, so the oscillator's sink is its
    negative. The drift is the frequency's change less kvco times the
    change of vctrl, both from their final means.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("the start-up needs at least two reference edges")
    crossings = tank.crossings(time, tankp, tankn)
    first, last = np.empty(edges.size), np.empty(edges.size)
    frequency = np.empty(edges.size)
    for index, edge in enumerate(edges):
        inside = crossings[(crossings >= edge - period / 2) & (crossings < edge + period / 2)]
        if inside.size < MIN_CROSSINGS:
            raise MeasureError(f"the tank crossed zero {inside.size} times in the cycle at "
                               f"{edge * 1e6:.3f} us, so it did not run")
        first[index], last[index] = inside[0], inside[-1]
        frequency[index] = (inside.size - 1) / (inside[-1] - inside[0])
    # whole tank periods, so that the varactors' current at the tank's rate cancels
    sink = -window_means(time, source_current, first, last)
    control = window_means(time, vctrl, first, last)
    if edges[-1] - edges[0] <= FINAL_WINDOW:
        raise MeasureError("the start-up record is no longer than its final window")
    final = edges >= edges[-1] - FINAL_WINDOW
    final_hz = float(frequency[final].mean())
    final_vctrl = float(control[final].mean())
    drift = frequency - final_hz - kvco * (control - final_vctrl)
    return Startup(edges, sink, drift, final_hz, float(sink[final].mean()), final_vctrl)


def quiet_from(start, drift_limit, sink_limit):
    """Time of the first cycle from which the drift and the sink both stay within their limits."""
    loud = np.nonzero((np.abs(start.drift) >= drift_limit) | (np.abs(start.sink) >= sink_limit))[0]
    if loud.size and loud[-1] == start.times.size - 1:
        raise MeasureError("the oscillator's drift or sink is still outside its limit at the end of the record")
    return float(start.times[loud[-1] + 1] if loud.size else start.times[0])


def varactor_peak(time, tankp, tankn, vctrl, stop):
    """Largest voltage of the thin-oxide varactors' gates (the tank nodes) up to stop.

    Returns the peak against their channel (vctrl) and against their body
    (ground).
    """
    time = np.asarray(time, dtype=float)
    nodes = [np.asarray(node, dtype=float) for node in (tankp, tankn, vctrl)]
    if any(node.shape != time.shape for node in nodes) or time.size < 2:
        raise MeasureError("the tank nodes and vctrl need one value for each time")
    if time[-1] < stop:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    early = time <= stop
    positive, negative, control = (node[early] for node in nodes)
    channel = max(np.max(np.abs(positive - control)), np.max(np.abs(negative - control)))
    body = max(np.max(np.abs(positive)), np.max(np.abs(negative)))
    return float(channel), float(body)
