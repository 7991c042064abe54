"""A corner's loop as the model bench measured it: tuning, pump currents, filter and the tank's load on vctrl.

The tables in tests/cases/loop/ are copied from a model bench run by
`make tuning-tables`, so that the logic benches and the integration model's
bench can run the phase-domain loop without ngspice.
"""

import json
import re
from dataclasses import dataclass, replace
from pathlib import Path

from muntin import channels, loopmodel, pumpcurrent, varactorload
from muntin import calibration as cal
from muntin import tuningtable as tuning

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "loop"
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"
FILTER_NAMES = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "load_f")


class LoopTableError(Exception):
    pass


@dataclass(frozen=True)
class LoopTable:
    corner: str
    vdd: float
    tuning: tuning.Tuning
    currents: dict
    filter: channels.Filter
    loads: varactorload.Loads

    def filter_at(self, band, vctrl):
        return replace(self.filter, varactor=self.loads.at(vctrl))

    def point(self, channel, gain=cal.GAIN_WORD):
        """Band, code, lock voltage, gain, crossover and margin at a channel."""
        if gain != cal.GAIN_WORD:
            raise LoopTableError("the channel sweep takes the gain register's reset value only")
        return channels.channel_point(self.tuning.frequencies, self.currents, self.filter_at, self.vdd, channel)

    def loop(self, channel):
        point = self.point(channel)
        return channels.loop_at(self.filter_at(point.band, point.vctrl), point.icp, point.kvco, channel)

    def lock_time(self, channel):
        """Seconds from enable to lock, as the model bench counts it: the states and the settling from mid-level."""
        point = self.point(channel)
        loop = channels.loop_at(self.filter_at(point.band, point.vctrl), point.icp, point.kvco, channel)
        return loopmodel.lock_time(PACKAGE, loop, 0.0, self.vdd / 2 - point.vctrl)


# reading

def _number(record, key, path):
    value = record.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
        raise LoopTableError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def read(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LoopTableError(f"{path}: {error}") from None
    for key in ("corner", "vdd", "tuning_hz", "icp_a", "filter", "load"):
        if key not in record:
            raise LoopTableError(f"{path}: no {key}")

    frequencies = {}
    for band, row in enumerate(record["tuning_hz"]):
        if len(row) != tuning.LEVELS:
            raise LoopTableError(f"{path}: band {band} has {len(row)} levels")
        for level, value in enumerate(row):
            frequencies[band, level] = float(value)
    if len(record["tuning_hz"]) != tuning.BANDS:
        raise LoopTableError(f"{path}: {len(record['tuning_hz'])} bands")
    try:
        currents = channels.current_table(record["icp_a"])
    except channels.ModelError as error:
        raise LoopTableError(f"{path}: {error}") from None
    if len(currents) != cal.CODE_MAX + 1:
        raise LoopTableError(f"{path}: {len(currents)} pump codes")

    elements = [_number(record["filter"], name, path) for name in FILTER_NAMES]
    if min(elements) <= 0:
        raise LoopTableError(f"{path}: a filter element is not positive")
    load = record["load"]
    voltages, rest = load.get("vctrl_v", []), load.get("rest_f", [])
    if len(voltages) < 2 or len(voltages) != len(rest):
        raise LoopTableError(f"{path}: the load at rest needs two or more voltages")
    loads = varactorload.Loads(_number(load, "running_f", path), _number(load, "running_vctrl_v", path),
                               [float(value) for value in voltages], [float(value) for value in rest])
    return LoopTable(str(record["corner"]), _number(record, "vdd", path), tuning.Tuning(frequencies), currents,
                     channels.Filter(*elements), loads)


def load(corner, folder=TABLES):
    return read(Path(folder) / f"{corner}.json")


# writing, from a model bench run folder

def _printed(log_text, name):
    found = re.findall(rf"^{name} = (\S+)$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise LoopTableError(f"{len(found)} lines of {name} in the run's output")
    return float(found[0])


def from_run(folder, corner, vdd, source):
    """The record of a model bench run: its whole tuning table, pump currents, filter and loads."""
    folder = Path(folder)
    try:
        table = tuning.read_tuning(folder / "tuning.csv")
        currents_text = (folder / "pump_current.csv").read_text()
        filter_text = (folder / "filter.csv").read_text()
        values = (folder / varactorload.VALUES_FILE).read_text()
        log_text = (folder / "command.log").read_text(errors="replace")
    except (OSError, tuning.TuningError) as error:
        raise LoopTableError(f"{folder}: {error}") from None

    # Icp at mid-level as the model bench takes it, the mean of UP and DN
    middle = f"{pumpcurrent.levels(vdd)[1]:.4f}"
    icp = {}
    for line in currents_text.splitlines()[1:]:
        code, vctrl, up, down = line.split(",")
        if vctrl == middle:
            icp[int(code)] = (float(up) + float(down)) / 2
    if sorted(icp) != list(range(cal.CODE_MAX + 1)):
        raise LoopTableError(f"{folder}: pump currents at {middle} V for codes {sorted(icp)}")

    elements = dict(line.split(",") for line in filter_text.splitlines()[1:])
    count = sum(1 for line in values.splitlines() if line.startswith("rest "))
    voltages, rest = varactorload.read_rest(values, count)
    return {
        "generated_by": f"make tuning-tables: {source}, corner {corner}, schematic but for the extracted "
                        "first divider cell",
        "corner": corner,
        "vdd": vdd,
        "tuning_hz": [[table.frequency(band, level) for level in range(tuning.LEVELS)]
                      for band in range(tuning.BANDS)],
        "icp_a": [icp[code] for code in range(cal.CODE_MAX + 1)],
        "filter": {name: float(elements[name]) for name in FILTER_NAMES},
        "load": {"running_f": _printed(log_text, "varactor_load_running_pf") * 1e-12,
                 "running_vctrl_v": _printed(log_text, "varactor_load_vctrl_v"),
                 "vctrl_v": voltages, "rest_f": rest},
    }


def write(path, record):
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
