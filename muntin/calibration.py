"""Band search, gain measurement and pump code, as the control logic runs them.

Counts are of fdiv cycles with the divider held at modulus 31. A count source
is any callable count(band, level, cycles) that returns an integer, so the same
code runs against transistor measurements, the model, or a test table.
"""

import math
from dataclasses import dataclass

CAL_MODULUS = 31
REF_HZ = 100e6
BANK_CYCLES = 400
LEVEL_CYCLES = 1000
MID_LEVEL = 2
LEVELS = 5
BANK_BITS = 4
CODE_MAX = 31
CODE_OFFSET = 16
SLOPE_WEIGHTS = (-2, -1, 0, 1, 2)
SLOPE_DIVISOR = 10

# reset values of the zone and gain registers
ZONE_HALF_WIDTH = 3
GAIN = 8.1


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


def count_of(frequency_hz, cycles):
    """fdiv cycles that a counter sees in a window of reference cycles."""
    return int(frequency_hz * cycles / REF_HZ // CAL_MODULUS)


def target_count(channel):
    return channel * BANK_CYCLES / CAL_MODULUS


def band_search(count, channel, zone=ZONE_HALF_WIDTH):
    """Successive approximation over the bank; a higher code is slower."""
    target = target_count(channel)
    seen = {}

    def measured(band):
        if band not in seen:
            seen[band] = count(band, MID_LEVEL, BANK_CYCLES)
        return seen[band]

    band = 0
    for bit in reversed(range(BANK_BITS)):
        trial = band | (1 << bit)
        if measured(trial) > target:
            band = trial

    # neighbour check: the slower band may sit closer to the target
    if band < 2**BANK_BITS - 1 and abs(measured(band + 1) - target) < abs(measured(band) - target):
        band += 1

    if abs(measured(band) - target) > zone:
        raise CalibrationError("err_bank", f"best band {band} counts {measured(band)} against {target:.1f}")
    return band, seen


def slope(counts):
    """Least-squares slope of the five level counts, in counts per level."""
    if len(counts) != LEVELS:
        raise ValueError(f"expected {LEVELS} counts, got {len(counts)}")
    return sum(weight * value for weight, value in zip(SLOPE_WEIGHTS, counts)) / SLOPE_DIVISOR


def pump_code(channel, level_slope, gain=GAIN):
    """Pump code that holds (16 + code) times the slope proportional to N."""
    if level_slope <= 0:
        raise CalibrationError("err_pump", f"slope {level_slope} is not positive")
    # half rounds up, as the logic does
    code = math.floor(gain * channel / level_slope + 0.5) - CODE_OFFSET
    if not 0 <= code <= CODE_MAX:
        raise CalibrationError("err_pump", f"code {code} outside 0 to {CODE_MAX}")
    return code


def calibrate(count, channel, gain=GAIN, zone=ZONE_HALF_WIDTH):
    band, bank_counts = band_search(count, channel, zone)
    counts = tuple(count(band, level, LEVEL_CYCLES) for level in range(LEVELS))
    level_slope = slope(counts)
    return Result(band, counts, level_slope, pump_code(channel, level_slope, gain), bank_counts)
