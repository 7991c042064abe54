"""How near each decision of the calibration lies to its bound.

The counts are taken as the real numbers that the frequencies give, before
the counter's floor, because a counter whose window starts at another phase
of fdiv reads one more or one less. Every margin is signed: its sign gives
the decision that the logic took and its size the least change of the real
counts, in counts, that would turn that decision.
"""

import math
from dataclasses import dataclass

from muntin import calibration as cal

# the farthest a neighbour check's counts are moved in search of a turned decision
NEIGHBOUR_REACH = 8


@dataclass(frozen=True)
class Margin:
    name: str
    value: float
    bound: float
    margin: float
    threshold: float
    # the code's margin in code units, where it has one
    units: float = None
    value_name: str = "count"
    bound_name: str = "bound"

    @property
    def flagged(self):
        return abs(self.margin) < self.threshold


def real_count(frequency_hz, cycles):
    """fdiv cycles in a window of reference cycles, before the counter's floor."""
    if not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise ValueError(f"frequency {frequency_hz} is not a positive number")
    return frequency_hz * cycles / cal.REF_HZ / cal.CAL_MODULUS


def count_unit_hz(cycles):
    """Frequency that moves a count by one."""
    return cal.REF_HZ * cal.CAL_MODULUS / cycles


def settling_uncertainty(corrections_hz, cycles):
    """Spread of the per-level settling corrections, in counts of a window."""
    corrections = list(corrections_hz)
    if len(corrections) != cal.LEVELS or not all(math.isfinite(value) for value in corrections):
        raise ValueError(f"expected {cal.LEVELS} finite corrections, got {corrections}")
    return (max(corrections) - min(corrections)) / count_unit_hz(cycles)


def _checked(real, count):
    if not math.isfinite(real) or real < 0:
        raise ValueError(f"count {real} is not a non-negative number")
    # a count within rounding of a whole number may floor either way
    if count is not None and math.floor(real) != count and abs(real - round(real)) > 1e-9:
        raise ValueError(f"real count {real:.3f} does not floor to the logic's count {count}")
    return real


def trial_margin(real, bounds):
    """A trial keeps its bit when its count exceeds floor(T), so from floor(T) + 1 on."""
    return real - (bounds.floor + 1)


def zone_margin(real, bounds):
    """Distance to the nearer zone bound, negative outside the zone."""
    return min(real - bounds.zone_low, bounds.zone_high + 1 - real)


def _distance(real, cell):
    return max(cell - real, real - (cell + 1), 0.0)


def neighbour_margin(following, own, bounds):
    """Least move of the two counts, each by at most that, that turns the neighbour check.

    Positive when the following band is taken. The logic compares whole
    counts, so the search runs over the cells of whole counts about the two
    real ones.
    """
    taken = bounds.closer(math.floor(following), math.floor(own))
    best = math.inf
    for next_count in range(math.floor(following) - NEIGHBOUR_REACH, math.floor(following) + NEIGHBOUR_REACH + 1):
        for own_count in range(math.floor(own) - NEIGHBOUR_REACH, math.floor(own) + NEIGHBOUR_REACH + 1):
            if next_count < 0 or own_count < 0 or bounds.closer(next_count, own_count) == taken:
                continue
            best = min(best, max(_distance(following, next_count), _distance(own, own_count)))
    best = min(best, NEIGHBOUR_REACH)
    return best if taken else -best


def band_margins(channel, result, bank_reals, threshold, zone=cal.ZONE_HALF_WIDTH):
    """Margins of the four trials, the neighbour check and the zone test of a band search.

    bank_reals maps each band that the search measured to its real count in
    the 400-cycle window.
    """
    steps = tuple(result.bank_steps)
    if len(steps) != cal.BANK_STEPS:
        raise ValueError(f"expected {cal.BANK_STEPS} search steps, got {len(steps)}")
    bounds = cal.target(cal.channel_word(channel), zone)
    margins = []

    band = 0
    for index, bit in enumerate(reversed(range(cal.BANK_BITS))):
        trial = band | 1 << bit
        measured, count = steps[index]
        if measured != trial:
            raise ValueError(f"step {index + 1} measured band {measured}, the search tries band {trial}")
        real = _checked(bank_reals[trial], count)
        margins.append(Margin(f"search_{index + 1}_b{trial:02d}", real, bounds.floor + 1,
                              trial_margin(real, bounds), threshold))
        if not bounds.below(count):
            band = trial

    top = 2**cal.BANK_BITS - 1
    measured, count = steps[-1]
    expected = {0: 0, top: top}.get(band, band + 1)
    if measured != expected:
        raise ValueError(f"the neighbour check measured band {measured}, the search measures band {expected}")
    _checked(bank_reals[measured], count)
    if band != top:
        own, following = (0, 1) if band == 0 else (band, band + 1)
        margin = neighbour_margin(bank_reals[following], bank_reals[own], bounds)
        if (margin > 0) != (result.band == following):
            raise ValueError(f"the neighbour check's counts do not give band {result.band}")
        margins.append(Margin(f"neighbour_b{own:02d}_b{following:02d}", bank_reals[following],
                              bank_reals[own], margin, threshold, bound_name="own_count"))
    elif result.band != top:
        raise ValueError(f"the search ends at band {top}, the result holds band {result.band}")

    real = bank_reals[result.band]
    nearer = bounds.zone_low if real - bounds.zone_low < bounds.zone_high + 1 - real else bounds.zone_high + 1
    margins.append(Margin("zone", real, nearer, zone_margin(real, bounds), threshold))
    return margins


def code_margin(channel, level_reals, code, threshold, gain=cal.GAIN_WORD):
    """G*N/s from the real level counts against the rounding interval of the logic's code.

    The margin is given in counts of the slope sum s, to the nearer bound of
    the interval, and in code units; both are negative when the real counts
    lie outside the interval of the code that the logic's whole counts gave.
    """
    if len(level_reals) != cal.LEVELS:
        raise ValueError(f"expected {cal.LEVELS} level counts, got {len(level_reals)}")
    reals = [_checked(value, None) for value in level_reals]
    total = sum(weight * value for weight, value in zip(cal.SLOPE_WEIGHTS, reals))
    if total <= 0:
        raise ValueError(f"slope sum {total:.2f} is not positive")
    product = cal.SLOPE_DIVISOR * gain / 2**cal.GAIN_FRACTION_BITS * cal.channel_word(channel) / 2**cal.FRACTION_BITS
    units = product / total
    chosen = code + cal.CODE_OFFSET

    # a larger slope sum gives fewer units, so the interval's low end in units is its high end in s
    low_units, high_units = chosen - 0.5, chosen + 0.5
    in_units = min(units - low_units, high_units - units)
    in_sum = min(product / low_units - total, total - product / high_units)
    return Margin("code", units, low_units if units - low_units < high_units - units else high_units,
                  in_sum, threshold, in_units, value_name="units")


def report_lines(margins):
    lines = []
    for item in margins:
        lines.append(f"cal_{item.name}_{item.value_name} = {item.value:.3f}")
        lines.append(f"cal_{item.name}_{item.bound_name} = {item.bound:.3f}")
        lines.append(f"cal_{item.name}_margin = {item.margin:+.3f}")
        if item.units is not None:
            lines.append(f"cal_{item.name}_margin_units = {item.units:+.4f}")
        lines.append(f"cal_{item.name}_flag = {int(item.flagged)}")
    lines.append(f"cal_margin_flags = {sum(item.flagged for item in margins)}")
    return lines
