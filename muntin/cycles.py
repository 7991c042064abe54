"""Oscillator counts, divider moduli and the loop's correction over a few reference cycles."""

import numpy as np

from muntin.lock import MeasureError, window_mean

MODULUS_BASE = 16
P_BITS = 4
# a count whose fraction lies further than this from a whole number is refused
COUNT_MARGIN = 0.3
# p is read this long before each fdiv edge, ahead of the modulator's update
P_LOOKBACK = 20e-12


def _edges(name, edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{name} needs at least {least} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edge times are not finite and strictly increasing")
    return edges


def oscillator_phase(crossings, times):
    """Oscillator phase in cycles at each time, interpolated between tank crossings."""
    crossings = _edges("tank", crossings, 2)
    times = np.asarray(times, dtype=float)
    if np.min(times) < crossings[0] or np.max(times) > crossings[-1]:
        raise MeasureError("an fdiv edge lies outside the tank crossings")
    return np.interp(times, crossings, np.arange(crossings.size, dtype=float))

def counts(crossings, feedback):
    """Whole oscillator cycles between successive fdiv edges.

    Each edge is placed on the oscillator's phase first, so an fdiv edge that
    falls next to a tank crossing still gives the right count. The fraction
    left by the divider's own delay must stay well inside a cycle.
    """
    feedback = _edges("fdiv", feedback, 2)
    cycles = np.diff(oscillator_phase(crossings, feedback))
    whole = np.rint(cycles)
    ragged = np.nonzero(np.abs(cycles - whole) > COUNT_MARGIN)[0]
    if ragged.size:
        index = ragged[0]
        raise MeasureError(f"the interval from the fdiv edge at {feedback[index] * 1e9:.3f} ns holds "
                           f"{cycles[index]:.2f} oscillator cycles, too far from a whole count")
    return whole.astype(int)


def moduli(time, bits, feedback, vdd, lookback=P_LOOKBACK):
    """Modulus set on p[3:0] at each fdiv edge, bits given from p0 up.

    The modulator writes p just after each fdiv edge, and the divider
    uses it for the interval that starts at the next edge, so p read just
    before an edge is the modulus of the interval that it opens.
    """
    time = np.asarray(time, dtype=float)
    feedback = _edges("fdiv", feedback, 1)
    if len(bits) != P_BITS:
        raise MeasureError(f"p needs {P_BITS} bits, not {len(bits)}")
    when = feedback - lookback
    if when[0] < time[0] or feedback[-1] > time[-1]:
        raise MeasureError("an fdiv edge lies outside the run")
    values = np.full(feedback.size, MODULUS_BASE)
    for index, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasureError(f"p{index} has {wave.size} samples and time {time.size}")
        level = np.interp(when, time, wave)
        unsettled = np.nonzero(np.abs(level - vdd / 2) < 0.4 * vdd)[0]
        if unsettled.size:
            raise MeasureError(f"p{index} is between levels ({level[unsettled[0]]:.2f} V) "
                               f"at the fdiv edge at {feedback[unsettled[0]] * 1e9:.3f} ns")
        values += (level > vdd / 2).astype(int) << index
    return values


def count_errors(counted, set_moduli):
    """Cycles whose oscillator count differs from the modulus that opened them."""
    counted = np.asarray(counted, dtype=int)
    set_moduli = np.asarray(set_moduli, dtype=int)
    if counted.size == 0 or set_moduli.size != counted.size + 1:
        raise MeasureError(f"{counted.size} counts need {counted.size + 1} moduli, not {set_moduli.size}")
    return int(np.count_nonzero(counted != set_moduli[:-1]))


def final_level(time, vctrl, last, period):
    """Mean control voltage over the reference period that ends at last."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.shape != vctrl.shape:
        raise MeasureError(f"time has {time.size} samples and vctrl {vctrl.size}")
    if last - period < time[0] or last > time[-1]:
        raise MeasureError(f"the last cycle, up to {last * 1e9:.2f} ns, lies outside the run")
    return window_mean(time, vctrl, last - period, last)


def sign_ok(early, late):
    """The control voltage falls for an early divider and rises for a late one."""
    for name, value in (("early", early), ("late", late)):
        if not np.isfinite(value):
            raise MeasureError(f"the {name} movement is not a number")
    return bool(early < 0 < late)
