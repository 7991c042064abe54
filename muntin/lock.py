"""Lock, settling, power and modulus figures of a closed-loop transient."""

import numpy as np

LOCK_WINDOW = 0.8e-6
VCTRL_WINDOW = 0.4e-6
EDGE_TOLERANCE = 2e-9
VCTRL_TOLERANCE = 1e-3


class MeasureError(Exception):
    pass


def rising_edges(time, voltage, level):
    """Times where voltage crosses level upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("edge search needs equal time and voltage vectors")
    below = voltage[:-1] < level
    above = voltage[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pair_edges(reference, feedback, period):
    """Phase error of each reference edge, fdiv minus ref.

    Every reference edge must see exactly one feedback edge within half a
    period either side; otherwise the loop slipped and None is returned.
    """
    errors = []
    for edge in reference:
        near = feedback[(feedback >= edge - period / 2) & (feedback < edge + period / 2)]
        if near.size != 1:
            return None
        errors.append(near[0] - edge)
    return np.array(errors)


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform over [start, stop]."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    return np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def lock_test(time, vctrl, reference, feedback, period, stop):
    """The lock definition applied to the window that ends at stop."""
    start = stop - LOCK_WINDOW
    if start < time[0]:
        return False
    in_window = reference[(reference >= start + period / 2) & (reference <= stop - period / 2)]
    if in_window.size < 2:
        return False
    errors = pair_edges(in_window, feedback, period)
    if errors is None:
        return False
    if np.max(np.abs(errors - errors.mean())) > EDGE_TOLERANCE:
        return False
    late = window_mean(time, vctrl, stop - VCTRL_WINDOW, stop)
    early = window_mean(time, vctrl, stop - 2 * VCTRL_WINDOW, stop - VCTRL_WINDOW)
    return abs(late - early) <= VCTRL_TOLERANCE


def settle_time(time, vctrl, reference, feedback, period):
    """First window end from which the lock test holds to the end of the run."""
    stop = time[-1]
    if not lock_test(time, vctrl, reference, feedback, period, stop):
        return None
    ends = reference[reference >= time[0] + LOCK_WINDOW]
    settled = stop
    for end in ends[::-1]:
        if not lock_test(time, vctrl, reference, feedback, period, end):
            break
        settled = end
    return settled


def supply_power(time, volts, currents, start, stop):
    """Mean power drawn from the supplies, currents as ngspice gives them."""
    total = sum(np.asarray(current, dtype=float) for current in currents)
    return -volts * window_mean(time, total, start, stop)


def moduli(oscillator_edges, feedback_edges):
    """Oscillator cycles between successive feedback edges."""
    counts = np.diff(np.searchsorted(oscillator_edges, feedback_edges))
    return counts
