"""The loop's static phase offset, where the pump's charge over the modulator's pattern balances the load."""

import numpy as np

REF_PERIOD = 10e-9
TOLERANCE = 0.01e-12


class LockPointError(Exception):
    pass


def mean_charge(table, offset, phase):
    """Mean net charge a cycle with fdiv displaced by offset plus each cycle's quantisation phase."""
    return float(np.mean([table(offset + value) for value in phase]))


def pattern_offset(table, phase, sink=0.0, period=REF_PERIOD, tolerance=TOLERANCE):
    """Offset of fdiv behind the reference at which the mean charge a cycle equals sink times period.

    table maps a phase error (fdiv - ref, s) to the net charge of one cycle into
    the filter (C); phase holds each cycle's quantisation phase. A positive sink
    is a current drawn from the control node, which the pump must make up.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size == 0 or not np.all(np.isfinite(phase)):
        raise LockPointError("the quantisation phase must be a finite sequence of one cycle or more")
    if not np.isfinite(sink):
        raise LockPointError("the sink current is not finite")
    low = table.errors[0] - phase.min()
    high = table.errors[-1] - phase.max()
    if low >= high:
        raise LockPointError("the pattern is wider than the charge table")

    target = sink * period
    below = mean_charge(table, low, phase) - target
    above = mean_charge(table, high, phase) - target
    if below > 0 or above < 0:
        raise LockPointError(f"the charge a cycle does not reach {target * 1e15:.2f} fC within the table")

    # bisection, since the charge rises with the phase error
    while high - low > tolerance:
        middle = (low + high) / 2
        if mean_charge(table, middle, phase) - target < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
