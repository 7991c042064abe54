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
GAIN = 8.1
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


def band_search(count, channel, zone=ZONE_HALF_WIDTH):
    """Successive approximation over the bank and one neighbour check.

    A higher code is slower. Returns the band and the five (band, count)
    steps in the order that the logic measures them.
    """
    word = channel_word(channel)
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
        if deviation(last, word) > 0:
            band, own = trial, last

    # neighbour check; band 0 is never a trial, so it is measured here
    top = 2**BANK_BITS - 1
    if band == 0:
        own, following = measure(0), last
    elif band == top:
        own, following = measure(top), None
    else:
        following = measure(band + 1)
    if following is not None and abs(deviation(following, word)) < abs(deviation(own, word)):
        band, own = band + 1, following

    if not in_zone(own, word, zone):
        target = BANK_CYCLES * word / 2**FRACTION_BITS / CAL_MODULUS
        raise CalibrationError("err_bank", f"best band {band} counts {own} against {target:.1f}")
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

    The units round(G*N/s) are formed as the logic divides them, with G in 11
    and N in 24 fraction bits and half rounding up.
    """
    if level_slope_sum <= 0:
        raise CalibrationError("err_pump", f"slope sum {level_slope_sum} is not positive")
    numerator = SLOPE_DIVISOR * gain * channel_word(channel)
    divisor = level_slope_sum << (GAIN_FRACTION_BITS + FRACTION_BITS)
    units = (2 * numerator + divisor) // (2 * divisor)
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
