"""Tuning table of the loaded oscillator: frequency for every band at the five ladder levels."""

import csv
from pathlib import Path

from muntin import tank
from muntin.blockdeck import BlockError, bits, read_wrdata
from muntin.lock import MeasureError

BANDS = 16
LEVELS = 5
MID_LEVEL = 2
STEP = 7e-12
# the same window as the transistor loop's calibration counts
SETTLE = 8e-9
COUNT_WINDOW = 8e-9
RUN = SETTLE + COUNT_WINDOW
# the varactor bias and the tank's common mode are still settling after the window,
# so one long run at a corner gives the drift that the short runs leave out
DRIFT_RUN = 150e-9
MIN_SWING = 0.4
HEADER = ["band", "level", "frequency_hz"]


def level_voltage(vdd, level):
    """Ladder tap voltage of a level, 2/8 to 6/8 of vdd."""
    if not 0 <= level < LEVELS:
        raise ValueError(f"level {level} is not 0 to {LEVELS - 1}")
    return vdd * (2 + level) / 8


def trace_name(band, level, prefix="tune"):
    return f"{prefix}_b{band:02d}_l{level}.txt"


def trace_frequency(path, start=SETTLE, stop=None):
    """Mean frequency of a written tank trace between start and stop."""
    trace = read_wrdata(path, ["v(tankp)", "v(tankn)"])
    time = trace["scale"]
    keep = time <= (stop if stop is not None else time[-1])
    return tank.frequency(time[keep], trace["v(tankp)"][keep], trace["v(tankn)"][keep], start, MIN_SWING)


def drift(path, window=COUNT_WINDOW):
    """Frequency in the counting window and in the last window of a long run of one point."""
    trace = read_wrdata(path, ["v(tankp)", "v(tankn)"])
    stop = trace["scale"][-1]
    if stop < SETTLE + 2 * window:
        raise BlockError(f"{path}: a run of {stop:.3e} s is too short for the drift")
    early = trace_frequency(path, SETTLE, SETTLE + window)
    late = trace_frequency(path, stop - window)
    return early, late


def oscillator_lines(vdd, band=0, level=None, force=True):
    """Oscillator with its loads, the ladder forcing vctrl and c1top or released, and the filter.

    The controls start at a band and level, and alter moves them.
    """
    lines = [
        "vvdda vdda 0 {vdd}",
        "vvddd vddd 0 {vdd}",
        "",
        "* static controls through a source resistance",
        "ven en_s 0 {vdd}",
        "ren en_s en 1k",
        "vforce force_s 0 " + ("{vdd}" if force else "0"),
        "rforce force_s force 1k",
    ]
    for index, bit in enumerate(bits(band, 4)):
        lines += [f"vb{index} b{index}_s 0 {vdd if bit else 0}", f"rb{index} b{index}_s b{index} 1k"]
    for index in range(LEVELS):
        lines += [f"vsel{index} sel{index}_s 0 {vdd if index == level else 0}",
                  f"rsel{index} sel{index}_s sel{index} 1k"]
    lines += [
        "",
        "* bias, ladder forcing vctrl and c1top, filter with the pump off",
        "xbias en nbias pbias vdda 0 bias",
        "xladder en sel0 sel1 sel2 sel3 sel4 force vctrl c1top vdda 0 ladder",
        "xfilter icp vctrl c1top 0 filter",
        "vsense vctrl vctrl_core dc 0 ac 0",
        "",
        "* oscillator",
        "xcore tankp tankn vctrl_core en nbias pbias vdda 0 vco_core",
        "xbank tankp tankn b0 b1 b2 b3 vdda 0 vco_bank",
        "xcoil tankp tankn ct coil",
        "",
        "* output stage into its pads, divider buffer into the first 2/3 cell dividing by two",
        "xcml tankp tankn outp outn nbias vdda 0 cml_buf",
        "cloadp outp 0 200f",
        "cloadn outn 0 200f",
        "xdbuf tankp tankn clk vdda 0 div_buf",
        "cw_clk clk 0 5f",
        "xtspc clk vddd 0 dout dmod vddd 0 div23_tspc",
        "cw_dout dout 0 5f",
        "cw_dmod dmod 0 2f",
        "",
    ]
    return lines


def point_lines(vdd, band, level):
    lines = [f"alter vb{index} dc = {vdd if bit else 0}" for index, bit in enumerate(bits(band, 4))]
    lines += [f"alter vsel{index} dc = {vdd if index == level else 0}" for index in range(LEVELS)]
    return lines


def deck(corner, bands=range(BANDS), levels=range(LEVELS), run=RUN, prefix="tune"):
    """One ngspice run, a short transient at each point."""
    bands, levels = list(bands), list(levels)
    lines = corner.preamble("oscillator tuning table, loaded, control voltage from the ladder")
    lines += oscillator_lines(corner.vdd, bands[0], levels[0])
    lines += [
        "* a small start imbalance, as the oscillator bench uses",
        ".ic v(tankp)=1.05 v(tankn)=0.95",
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tankp) v(tankn)",
    ]
    for band in bands:
        lines.append(f"* band {band}")
        for level in levels:
            lines += point_lines(corner.vdd, band, level)
            lines += [
                f"tran {STEP:.3g} {run:.4g} 0 {STEP:.3g}",
                f"wrdata {trace_name(band, level, prefix)} v(tankp) v(tankn)",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class PointTable:
    """Tuning points measured as the calibration asks for them.

    The first point asked of a band is run alone when it is mid-level, which
    is all that the band search reads, and otherwise the band's missing
    levels are run in one deck. runner(name, text) runs a deck and returns
    the run.
    """

    def __init__(self, corner, runner):
        self.corner = corner
        self.runner = runner
        self.frequency = {}
        self.cpu = 0.0
        self.decks = 0

    def __call__(self, band, level):
        if not (0 <= band < BANDS and 0 <= level < LEVELS):
            raise BlockError(f"band {band} level {level} is not a tuning point")
        if (band, level) not in self.frequency:
            measured = any((band, other) in self.frequency for other in range(LEVELS))
            if level == MID_LEVEL and not measured:
                self.measure(band, [level])
            else:
                self.measure(band, [other for other in range(LEVELS) if (band, other) not in self.frequency])
        return self.frequency[band, level]

    def measure(self, band, levels):
        name = f"tuning_b{band:02d}" if len(levels) == LEVELS else f"tuning_b{band:02d}_l{''.join(map(str, levels))}"
        result = self.runner(name, deck(self.corner, [band], levels))
        self.cpu += result.cpu_s
        self.decks += 1
        for level in levels:
            try:
                self.frequency[band, level] = trace_frequency(self.corner.folder / trace_name(band, level))
            except MeasureError as error:
                raise BlockError(f"band {band} level {level}: {error}") from error

    def fill(self):
        """Every band at every level, as the logic bench's tables need them."""
        for band in range(BANDS):
            missing = [level for level in range(LEVELS) if (band, level) not in self.frequency]
            if missing:
                self.measure(band, missing)

    @property
    def whole(self):
        return len(self.frequency) == BANDS * LEVELS


def write_csv(path, frequency):
    """Frequencies keyed by (band, level), as many points as were measured."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for (band, level), value in sorted(frequency.items()):
            writer.writerow([band, level, f"{value:.1f}"])


def read_csv(path):
    """Frequencies keyed by (band, level) from a tuning table, comment lines skipped."""
    path = Path(path)
    try:
        rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from error
    if not rows or rows[0].split(",") != HEADER:
        raise BlockError(f"{path}: the first row is not {','.join(HEADER)}")
    table = {}
    for row in rows[1:]:
        try:
            band, level, value = row.split(",")
            table[int(band), int(level)] = float(value)
        except ValueError as error:
            raise BlockError(f"{path}: unparsed row '{row}'") from error
    if len(table) != BANDS * LEVELS:
        raise BlockError(f"{path}: {len(table)} points, {BANDS * LEVELS} expected")
    return table


def slope_of(frequencies, vdd):
    """Least-squares gain over the five levels in Hz/V, weighted as the calibration's slope."""
    return (-2 * frequencies[0] - frequencies[1] + frequencies[3] + 2 * frequencies[4]) / 10 / (vdd / 8)


def five_level_slope(table, band, vdd):
    return slope_of([table[band, level] for level in range(LEVELS)], vdd)


def mid_gain(table, band, vdd):
    """Gain in Hz/V between the levels either side of mid-level."""
    return (table[band, 3] - table[band, 1]) / (vdd / 4)


def drift_table(folder, band, prefix="drift"):
    """Counting-window and late frequencies of the five levels of one band, from long runs."""
    early, late = [], []
    for level in range(LEVELS):
        try:
            first, last = drift(Path(folder) / trace_name(band, level, prefix))
        except MeasureError as error:
            raise BlockError(f"band {band} level {level}: {error}") from error
        early.append(first)
        late.append(last)
    return early, late


def drift_csv(path, early, late):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["level", "window_hz", "late_hz"])
        for level, (first, last) in enumerate(zip(early, late)):
            writer.writerow([level, f"{first:.1f}", f"{last:.1f}"])


def nearest_band(table, target_hz, level=2):
    """Band whose frequency at a level lies nearest a target."""
    return min(range(BANDS), key=lambda band: abs(table[band, level] - target_hz))
