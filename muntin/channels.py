"""Calibration and loop bandwidth at every channel, from measured tuning, pump and filter tables."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from muntin import calibration as cal
from muntin import loopmodel
from muntin.loopmodel import Loop, ModelError

BANDS = 2**cal.BANK_BITS
CHANNELS = tuple(round(23.1 + 0.1 * step, 1) for step in range(12))
TARGET_HZ = 1e6


@dataclass(frozen=True)
class Filter:
    """Measured filter in ohms and farads; varactor is the oscillator's load on vctrl."""

    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    varactor: float = 0.0


@dataclass
class Channel:
    channel: float
    band: int
    code: int
    slope: float
    vctrl: float
    kvco: float
    kvco_fit: float
    icp: float
    fc: float
    pm: float


@dataclass
class Worst:
    bw_min: Channel
    bw_max: Channel
    bw_worst: Channel
    pm_min: Channel


# tables

def _rows(path, header):
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    rows = [row for row in rows if row and not row[0].startswith("#")]
    if not rows or [cell.strip() for cell in rows[0]] != list(header):
        raise ModelError(f"{path}: the first line must be {','.join(header)}")
    body = []
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise ModelError(f"{path}: row {number} has {len(row)} fields, not {len(header)}")
        try:
            body.append([float(cell) for cell in row])
        except ValueError as error:
            raise ModelError(f"{path}: row {number}: {error}") from error
    return body


def tuning_array(table):
    """Oscillator frequency in Hz by band and level, from an array or a {(band, level): hz} dict."""
    if isinstance(table, dict):
        array = np.full((BANDS, cal.LEVELS), np.nan)
        for key, value in table.items():
            band, level = key
            if not (0 <= band < BANDS and 0 <= level < cal.LEVELS):
                raise ModelError(f"tuning entry {key} lies outside {BANDS} bands and {cal.LEVELS} levels")
            array[band, level] = value
    else:
        array = np.array(table, dtype=float)
    if array.shape != (BANDS, cal.LEVELS):
        raise ModelError(f"the tuning table must be {BANDS} bands by {cal.LEVELS} levels, not {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ModelError("the tuning table has a missing, non-finite or non-positive frequency")
    return array


def read_tuning(path):
    """A CSV of band,level,frequency_hz with every band and level exactly once."""
    table = {}
    for band, level, frequency in _rows(path, ("band", "level", "frequency_hz")):
        key = (int(band), int(level))
        if key != (band, level):
            raise ModelError(f"{path}: band {band} and level {level} must be integers")
        if key in table:
            raise ModelError(f"{path}: band {key[0]} level {key[1]} appears twice")
        table[key] = frequency
    return tuning_array(table)


def current_table(currents):
    """Pump current in amperes by code, from a dict or a sequence indexed by code."""
    if not isinstance(currents, dict):
        currents = dict(enumerate(currents))
    table = {}
    for code, value in currents.items():
        if int(code) != code or not 0 <= code <= cal.CODE_MAX:
            raise ModelError(f"pump code {code} lies outside 0 to {cal.CODE_MAX}")
        value = float(value)
        if not math.isfinite(value) or value <= 0:
            raise ModelError(f"the pump current at code {code} is {value}")
        table[int(code)] = value
    if len(table) < 2:
        raise ModelError("the pump current table needs at least two codes")
    return dict(sorted(table.items()))


def read_currents(path):
    """A CSV of code,current_a."""
    table = {}
    for code, current in _rows(path, ("code", "current_a")):
        if code in table:
            raise ModelError(f"{path}: code {code} appears twice")
        table[code] = current
    return current_table(table)


def pump_current(currents, code):
    """Current at a code, linear between the measured codes."""
    table = current_table(currents)
    codes = np.array(list(table))
    if not codes[0] <= code <= codes[-1]:
        raise ModelError(f"code {code} lies outside the measured codes {codes[0]} to {codes[-1]}")
    return float(np.interp(code, codes, list(table.values())))


def unit_current(currents):
    """Least-squares Iu of Icp = (16 + code) * Iu."""
    table = current_table(currents)
    units = np.array(list(table)) + cal.CODE_OFFSET
    values = np.array(list(table.values()))
    return float(units @ values / (units @ units))


def level_voltages(vdd):
    return np.array([vdd * (2 + level) / 8 for level in range(cal.LEVELS)])


def lock_point(frequencies, vdd, target_hz):
    """Lock voltage and local Kvco in Hz/V from the five level frequencies of one band.

    A parabola through the three levels nearest the lock voltage gives both,
    so the gain is the local slope there rather than the five-level fit.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    volts = level_voltages(vdd)
    if frequencies.shape != volts.shape or not np.all(np.isfinite(frequencies)):
        raise ModelError(f"expected {cal.LEVELS} finite level frequencies")
    if np.any(np.diff(frequencies) <= 0):
        raise ModelError("the level frequencies do not rise with the control voltage")
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        raise ModelError(f"{target_hz / 1e9:.4f} GHz lies outside the band's "
                         f"{frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")

    guess = float(np.interp(target_hz, frequencies, volts))
    centre = int(np.clip(np.argmin(np.abs(volts - guess)), 1, cal.LEVELS - 2))
    near = slice(centre - 1, centre + 2)
    curve = np.polynomial.Polynomial.fit(volts[near] - guess, frequencies[near], 2)
    slope = curve.deriv()
    offset = 0.0
    # Newton from the straight-line estimate, since a nearly straight parabola has a far root
    for _ in range(20):
        if slope(offset) <= 0:
            raise ModelError("the local parabola does not rise at the lock voltage")
        offset -= (curve(offset) - target_hz) / slope(offset)
    if abs(curve(offset) - target_hz) > 1.0:
        raise ModelError("no lock voltage on the local parabola")
    return guess + float(offset), float(slope(offset))


def fit_gain(frequencies, vdd):
    """Least-squares Kvco in Hz/V over the five levels."""
    return float(np.polyfit(level_voltages(vdd), np.asarray(frequencies, dtype=float), 1)[0])


def frequency_source(table):
    """frequency(band, level) in Hz from a callable, an array or a {(band, level): hz} dict.

    A callable is used as it is, so a table that measures its points on
    demand runs only the points that the calibration reads.
    """
    if callable(table):
        return table
    array = tuning_array(table)

    def frequency(band, level):
        return float(array[band, level])
    return frequency


def band_levels(table, band):
    frequency = frequency_source(table)
    return np.array([frequency(band, level) for level in range(cal.LEVELS)])


def counter(table):
    """Count source for the calibration from a tuning table."""
    frequency = frequency_source(table)

    def count(band, level, cycles):
        return cal.count_of(frequency(band, level), cycles)
    return count


# channel sweep

def loop_at(filter_, icp, kvco, channel, **options):
    return Loop(icp=icp, r1=filter_.r1, c1=filter_.c1, c2=filter_.c2, r3=filter_.r3, c3=filter_.c3,
                varactor=filter_.varactor, kvco=kvco, n=channel, **options)


def lock_of(table, vdd, channel):
    """Band and lock voltage that the calibration gives a channel."""
    table = frequency_source(table)
    result = cal.calibrate(counter(table), channel)
    vctrl, _ = lock_point(band_levels(table, result.band), vdd, channel * cal.REF_HZ)
    return result.band, vctrl


def channel_point(table, currents, filter_, vdd, channel, **options):
    """Calibrate at one channel and return the loop's crossover and margin there.

    filter_ is a Filter, or a callable that gives the Filter for a band and
    lock voltage, since the oscillator's load on vctrl moves with both.
    """
    table = frequency_source(table)
    result = cal.calibrate(counter(table), channel)
    levels = band_levels(table, result.band)
    vctrl, kvco = lock_point(levels, vdd, channel * cal.REF_HZ)
    icp = pump_current(currents, result.code)
    loop = loop_at(filter_at(filter_, result.band, vctrl), icp, kvco, channel, **options)
    fc = loopmodel.crossover(loop)
    return Channel(channel, result.band, result.code, result.slope, vctrl, kvco,
                   fit_gain(levels, vdd), icp, fc, loopmodel.phase_margin(loop, fc))


def filter_at(filter_, band, vctrl):
    return filter_(band, vctrl) if callable(filter_) else filter_


def sweep(table, currents, filter_, vdd, channels=CHANNELS, **options):
    return [channel_point(table, currents, filter_, vdd, channel, **options) for channel in channels]


def worst(points, target_hz=TARGET_HZ):
    """Lowest and highest crossover, the one farthest from the target, and the smallest margin."""
    if not points:
        raise ModelError("no channels to judge")
    return Worst(
        bw_min=min(points, key=lambda point: point.fc),
        bw_max=max(points, key=lambda point: point.fc),
        bw_worst=max(points, key=lambda point: abs(point.fc - target_hz)),
        pm_min=min(points, key=lambda point: point.pm),
    )


def centred_gain(table, currents, filter_, vdd, channels=CHANNELS, target_hz=TARGET_HZ, **options):
    """Gain register value G that puts the channels' crossovers evenly about the target.

    At each channel the pump current for a crossover exactly at the target
    is found, in units of Iu, and G = units * slope / N. The crossover
    scales nearly as G, so the harmonic mean of the smallest and largest G
    leaves equal relative errors at both ends.
    """
    table = frequency_source(table)
    unit = unit_current(currents)
    needed = []
    for channel in channels:
        result = cal.calibrate(counter(table), channel)
        vctrl, kvco = lock_point(band_levels(table, result.band), vdd, channel * cal.REF_HZ)
        at_lock = filter_at(filter_, result.band, vctrl)

        def excess(icp):
            return loopmodel.crossover(loop_at(at_lock, icp, kvco, channel, **options)) - target_hz
        estimate = 2 * math.pi * channel * target_hz / (at_lock.r1 * kvco)
        icp = brentq(excess, estimate / 4, estimate * 4, xtol=1e-12)
        needed.append(icp / unit * result.slope / channel)
    low, high = min(needed), max(needed)
    return 2 / (1 / low + 1 / high)


def report_lines(points, target_hz=TARGET_HZ):
    """Figures of a channel sweep, one `name = number` line each."""
    judged = worst(points, target_hz)
    lines = [f"bw_mhz = {judged.bw_worst.fc / 1e6:.3f}",
             f"bw_channel = {judged.bw_worst.channel:.1f}",
             f"bw_min_mhz = {judged.bw_min.fc / 1e6:.3f}",
             f"bw_min_channel = {judged.bw_min.channel:.1f}",
             f"bw_max_mhz = {judged.bw_max.fc / 1e6:.3f}",
             f"bw_max_channel = {judged.bw_max.channel:.1f}",
             f"pm_deg = {judged.pm_min.pm:.2f}",
             f"pm_channel = {judged.pm_min.channel:.1f}"]
    for point in points:
        lines.append(f"pump_code_{point.channel * 10:.0f} = {point.code}")
    return lines
