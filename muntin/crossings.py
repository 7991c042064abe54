"""Figures of the benches at the corner crossings, judged against the locked limits."""

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


CROSSINGS = {
    crossing.name: crossing
    for crossing in (
        Crossing("ss_cold", "ss", 1.71, -40, "high"),
        Crossing("ff_hot_low", "ff", 1.71, 125, "low"),
        Crossing("ss_passives_low", "ss", 1.71, 125, "low"),
        Crossing("ff_passives_high", "ff", 1.89, -40, "high"),
    )
}

# each bench's configuration, with the limits file that holds its rows
CONFIGS = {"tspc": "div23_tspc"}
DEFAULT_CONFIG = "pll"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(Exception):
    pass


def config_of(bench):
    return CONFIGS.get(bench, DEFAULT_CONFIG)


def config_text(include, name, crossings):
    lines = [f'include = "{include}"', f'name = "{name}"']
    for crossing in crossings:
        lines += [
            "",
            "[[corner]]",
            f'name = "{crossing.name}"',
            f'process = "{crossing.process}"',
            f"vdd = {crossing.vdd}",
            f"temp = {crossing.temp}",
            f'res = "{crossing.passives}"',
            f'cap = "{crossing.passives}"',
        ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    stretch: bool = False

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f"at least {self.low:g}"
        return f"at most {self.high:g}"

    def meets(self, value):
        if math.isnan(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def read_limits(path):
    """The rows of a limits file, each with its bench and figure."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no limits file")
    try:
        limits = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    rows = []
    for spec in limits.get("spec", []):
        bench, dot, figure = spec.get("figure", "").partition(".")
        if not dot or not bench or not figure:
            raise CrossingError(f"{path}: row {spec.get('name')} has no figure BENCH.NAME")
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"{path}: row {spec['name']} has no limit")
        rows.append(Row(spec["name"], bench, figure.lower(), spec.get("min"), spec.get("max"),
                        spec.get("unit", ""), spec.get("stretch", False)))
    if not rows:
        raise CrossingError(f"{path}: no row")
    return rows


def read_figures(folder, names):
    """Every value printed as 'name = number' in a run's logs, for the names asked.

    A name that is printed with something other than a number reads as nan,
    so that its row fails.
    """
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise CrossingError(f"{folder}: no run log")
    wanted = {name.lower() for name in names}
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = re.match(r"\s*(\w+)\s*=\s*(\S*)", line)
            if not match or match[1].lower() not in wanted:
                continue
            value = float(match[2]) if re.fullmatch(NUMBER, match[2]) else math.nan
            found.setdefault(match[1].lower(), []).append(value)
    return found


def run_fault(log, bench, crossing):
    """The fault that signoff sim reported for the run, or None when it printed figures."""
    log = Path(log)
    if not log.is_file():
        return "no signoff log"
    summary = re.search(rf"(?m)^{re.escape(bench)} {re.escape(crossing)}: (.*)$", log.read_text(errors="replace"))
    if not summary:
        return "signoff printed no summary of the run"
    if not re.match(r"\w+=", summary[1]):
        return summary[1]
    return None


@dataclass
class Verdict:
    row: Row
    crossing: str
    values: list = field(default_factory=list)
    fault: str = None

    @property
    def worst(self):
        if not self.values:
            return math.nan
        if any(math.isnan(value) for value in self.values):
            return math.nan
        failing = [value for value in self.values if not self.row.meets(value)]
        if failing:
            return failing[0]
        if self.row.low is not None and self.row.high is None:
            return min(self.values)
        if self.row.high is not None and self.row.low is None:
            return max(self.values)
        return max(self.values, key=lambda value: abs(value - (self.row.low + self.row.high) / 2))

    @property
    def met(self):
        return self.fault is None and bool(self.values) and all(map(self.row.meets, self.values))

    @property
    def status(self):
        if self.fault:
            return "failed"
        if self.met:
            return "met"
        return "miss (stretch)" if self.row.stretch else "miss"


def judge(rows, bench, crossing, folder, log):
    """A verdict for each row of the bench at the crossing. A run that failed fails each of its rows."""
    mine = [row for row in rows if row.bench == bench]
    fault = run_fault(log, bench, crossing)
    found = {}
    if fault is None:
        try:
            found = read_figures(folder, [row.figure for row in mine])
        except CrossingError as error:
            fault = str(error)
    verdicts = []
    for row in mine:
        verdict = Verdict(row, crossing, found.get(row.figure, []), fault)
        if verdict.fault is None and not verdict.values:
            verdict.fault = f"{bench}.{row.figure} was not printed"
        elif verdict.fault is None and any(math.isnan(value) for value in verdict.values):
            verdict.fault = f"{bench}.{row.figure} was printed without a number"
        verdicts.append(verdict)
    return verdicts


def cell(verdict):
    if verdict.fault:
        return "FAILED"
    text = f"{verdict.worst:.4g}"
    if not verdict.met:
        text += " MISS"
    return text


def table(verdicts, crossings):
    """A markdown table with a line a row and a column a crossing."""
    lines = ["| row | figure | limit | " + " | ".join(crossings) + " |", "|---" * (3 + len(crossings)) + "|"]
    order = list(dict.fromkeys(verdict.row for verdict in verdicts))
    for row in order:
        cells = []
        for crossing in crossings:
            here = [verdict for verdict in verdicts if verdict.row == row and verdict.crossing == crossing]
            cells.append(cell(here[0]) if here else "")
        unit = f" {row.unit}" if row.unit else ""
        label = row.name + " (stretch)" * row.stretch
        lines.append(f"| {label} | {row.bench}.{row.figure} | {row.limit}{unit} | " + " | ".join(cells) + " |")
    return lines


def misses(verdicts):
    """Lines naming every failed run and every missed row."""
    lines = []
    for verdict in verdicts:
        if verdict.fault:
            lines.append(f"FAILED {verdict.row.name} at {verdict.crossing}: {verdict.fault}")
        elif not verdict.met:
            word = "MISS (stretch)" if verdict.row.stretch else "MISS"
            lines.append(f"{word} {verdict.row.name} at {verdict.crossing}: {verdict.worst:.4g} against {verdict.row.limit}")
    return lines
