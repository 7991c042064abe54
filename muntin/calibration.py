"""Band search, gain measurement and pump code, bit-exact with the control logic.

Counts are of fdiv cycles with the divider held at modulus 31. A count source
is any callable count(band, level, cycles) that returns an integer, so the same
code runs against transistor measurements, the model, or the counts that the
logic bench read back from the RTL.
"""

import math
from dataclasses import dataclass, field

CAL_MODULUS = 31
REF_HZ = 100e6
BANK_CYCLES = 400
LEVEL_CYCLES = 1000
MID_LEVEL = 2
LEVELS = 5
BANK_BITS = 4
BANK_STEPS = 5
CODE_MAX = 31
CODE_OFFSET = 16
SLOPE_WEIGHTS = (-2, -1, 0, 1, 2)
SLOPE_DIVISOR = 10

# register formats
FRACTION_BITS = 24
GAIN_FRACTION_BITS = 11

# reset values of the zone and gain registers; the loop model sets them
ZONE_HALF_WIDTH = 3
GAIN = 8.5
GAIN_WORD = round(GAIN * 2**GAIN_FRACTION_BITS)


class CalibrationError(Exception):
    def __init__(self, flag, message):
        super().__init__(f"{flag}: {message}")
        self.flag = flag


@dataclass
class Result:
    band: int
    counts: tuple
    slope: float
    code: int
    bank_counts: dict
    bank_steps: tuple = field(default=())


def count_of(frequency_hz, cycles):
    """fdiv cycles that a counter sees in a window of reference cycles."""
    return int(frequency_hz * cycles / REF_HZ // CAL_MODULUS)


def channel_word(channel):
    """Channel as the registers hold it: integer part above a 24-bit fraction."""
    if isinstance(channel, int):
        return channel << FRACTION_BITS
    integer = math.floor(channel)
    fraction = round((channel - integer) * 2**FRACTION_BITS)
    return (integer << FRACTION_BITS) + fraction


CHANNEL_MIN = channel_word(23.1)
CHANNEL_MAX = channel_word(24.2)


def deviation(count, word):
    """Count less the target N*400/31, scaled by 31 * 2^24 to stay an integer."""
    return (CAL_MODULUS * count << FRACTION_BITS) - BANK_CYCLES * word


def in_zone(count, word, zone=ZONE_HALF_WIDTH):
    return abs(deviation(count, word)) <= zone * CAL_MODULUS << FRACTION_BITS


@dataclass(frozen=True)
class Target:
    """The target T = N*400/31 in the form that the logic compares counts with."""
    floor: int
    twice_floor: int
    twice_exact: bool
    zone_low: int
    zone_high: int

    def below(self, count):
        return count <= self.floor

    def holds(self, count):
        return self.zone_low <= count <= self.zone_high

    def closer(self, candidate, current):
        """|candidate - T| < |current - T|, from (x - y)(x + y - 2T) < 0."""
        total = candidate + current
        if candidate > current:
            return total < self.twice_floor if self.twice_exact else total <= self.twice_floor
        if candidate < current:
            return total > self.twice_floor
        return False


def target(word, zone=ZONE_HALF_WIDTH):
    unit = CAL_MODULUS << FRACTION_BITS
    floor, rest = divmod(BANK_CYCLES * word, unit)
    return Target(floor, 2 * floor + (2 * rest >= unit), (2 * rest) % unit == 0,
                  floor - zone + (rest != 0), floor + zone)


def band_search(count, channel, zone=ZONE_HALF_WIDTH):
    """Successive approximation over the bank and one neighbour check.

    A higher code is slower. Returns the band and the five (band, count)
    steps in the order that the logic measures them.
    """
    bounds = target(channel_word(channel), zone)
    steps = []

    def measure(band):
        value = count(band, MID_LEVEL, BANK_CYCLES)
        steps.append((band, value))
        return value

    band = 0
    own = last = None
    for bit in reversed(range(BANK_BITS)):
        trial = band | 1 << bit
        last = measure(trial)
        if not bounds.below(last):
            band, own = trial, last

    # neighbour check; band 0 is never a trial, so it is measured here
    top = 2**BANK_BITS - 1
    if band == 0:
        own, following = measure(0), last
    elif band == top:
        own, following = measure(top), None
    else:
        following = measure(band + 1)
    if following is not None and bounds.closer(following, own):
        band, own = band + 1, following

    if not bounds.holds(own):
        raise CalibrationError("err_bank", f"best band {band} counts {own}, zone {bounds.zone_low} to {bounds.zone_high}")
    return band, tuple(steps)


def slope_sum(counts):
    """Ten times the least-squares slope of the five level counts."""
    if len(counts) != LEVELS:
        raise ValueError(f"expected {LEVELS} counts, got {len(counts)}")
    return sum(weight * value for weight, value in zip(SLOPE_WEIGHTS, counts))


def slope(counts):
    """Least-squares slope of the five level counts, in counts per level."""
    return slope_sum(counts) / SLOPE_DIVISOR


def pump_code(channel, level_slope_sum, gain=GAIN_WORD):
    """Pump code that holds (16 + code) times the slope proportional to N.

    The units round(G*N/s), with G in 11 and N in 24 fraction bits and halves
    rounded up, are formed as the logic forms them.
    """
    if level_slope_sum <= 0:
        raise CalibrationError("err_pump", f"slope sum {level_slope_sum} is not positive")
    # floor((20 g N + s 2^35) / (s 2^36)), formed as the logic forms it
    high = ((5 * gain * channel_word(channel) >> 33) + level_slope_sum) >> 1
    units = high // level_slope_sum
    code = units - CODE_OFFSET
    if not 0 <= code <= CODE_MAX:
        raise CalibrationError("err_pump", f"code {code} outside 0 to {CODE_MAX}")
    return code


def calibrate(count, channel, gain=GAIN_WORD, zone=ZONE_HALF_WIDTH):
    band, steps = band_search(count, channel, zone)
    counts = tuple(count(band, level, LEVEL_CYCLES) for level in range(LEVELS))
    total = slope_sum(counts)
    return Result(band, counts, total / SLOPE_DIVISOR, pump_code(channel, total, gain),
                  dict(steps), steps)
