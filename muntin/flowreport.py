"""Figures of the control logic's OpenROAD flow, read from its reports and logs."""

import re
from pathlib import Path

CHECKS = ("setup", "hold")
CLOCKS = ("ref_clk", "fdiv")
DESIGN = ("cells", "cell_area_um2", "core_area_um2", "utilisation_pct", "antenna_violations")
PERIODS = tuple(f"{clock}_period_ns" for clock in CLOCKS)

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^section (\S+)(?: (\S+))?$")
GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (.+)$")
ENDPOINT = re.compile(rf"^(\S+)(?: \([^)]*\))?\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((MET|VIOLATED)\)$")
VALUE = re.compile(rf"^(\w+) = ({NUMBER})$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
CPU = re.compile(rf"CPU time: user ({NUMBER}) sys ({NUMBER})")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
DRT_COUNT = re.compile(r"Number of violations = (\d+)")

# stage logs of the flow, by the prefix of their names
STAGES = (
    ("synth", "1_"),
    ("floorplan", "2_"),
    ("place", "3_"),
    ("cts", "4_"),
    ("global_route", "5_1_"),
    ("detailed_route", "5_2_"),
    ("fill_gds", ("5_3_", "6_1_")),
    ("final", "6_report"),
)


class FlowReportError(Exception):
    pass


def corner_report(text):
    """Worst slack of each check and clock, the worst over all paths, the clocks' periods and the design's figures.

    Every line must be understood, every check and clock must hold a path, and
    the worst over all paths must be one of the clocks' own, so that no path
    ends outside the two clocks unseen. The periods are those that the
    session's own clocks carried, each given once and positive.
    """
    slacks, worst, design, periods = {}, {}, {}, {}
    seen = set()
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = SECTION.match(line)
        if found:
            section = found.groups()
            if section in seen:
                raise FlowReportError(f"line {number}: section {line[8:]} repeated")
            seen.add(section)
            if section[0] in ("design", "clocks"):
                if section[1] is not None:
                    raise FlowReportError(f"line {number}: unknown section {line!r}")
            elif section[0] not in CHECKS or section[1] not in CLOCKS + ("all",):
                raise FlowReportError(f"line {number}: unknown section {line!r}")
            elif section[1] != "all":
                slacks[section] = []
            continue
        if section is None:
            raise FlowReportError(f"line {number}: {line!r} before any section")
        check, clock = section
        found = VALUE.match(line)
        if found and check == "design" and found.group(1) in DESIGN:
            design[found.group(1)] = float(found.group(2))
            continue
        if found and check == "clocks" and clock is None and found.group(1) in PERIODS:
            name, period = found.group(1), float(found.group(2))
            if name in periods:
                raise FlowReportError(f"line {number}: {name} repeated")
            if not period > 0:
                raise FlowReportError(f"line {number}: {name} is not positive")
            periods[name] = period
            continue
        if found and clock == "all" and found.group(1) == "worst_slack_ns":
            worst[check] = float(found.group(2))
            continue
        if check in CHECKS and clock in CLOCKS:
            group = GROUP.match(line)
            if group:
                if group.group(2) != check:
                    raise FlowReportError(f"line {number}: {group.group(2)} group under {check}")
                continue
            if HEADER.match(line):
                continue
            endpoint = ENDPOINT.match(line)
            if endpoint:
                slack = float(endpoint.group(4))
                if (slack < 0) != (endpoint.group(5) == "VIOLATED"):
                    raise FlowReportError(f"line {number}: slack and verdict disagree")
                slacks[section].append(slack)
                continue
        raise FlowReportError(f"line {number}: cannot read {line!r}")

    for check in CHECKS:
        for clock in CLOCKS:
            if not slacks.get((check, clock)):
                raise FlowReportError(f"no {check} path to {clock}")
        if check not in worst:
            raise FlowReportError(f"no worst {check} slack")
    missing = [name for name in DESIGN if name not in design]
    if missing:
        raise FlowReportError(f"design figures missing: {', '.join(missing)}")
    missing = [name for name in PERIODS if name not in periods]
    if missing:
        raise FlowReportError(f"clock periods missing: {', '.join(missing)}")

    result = {(check, clock): min(values) for (check, clock), values in slacks.items()}
    for check in CHECKS:
        own = min(result[check, clock] for clock in CLOCKS)
        if abs(own - worst[check]) > 0.0015:
            raise FlowReportError(f"worst {check} slack {worst[check]} is on no reported clock ({own})")
    return {"slack": result, "design": design, "periods": periods}


def drc_violations(report, log):
    """Detailed routing's violations after its last pass: the report's entries, which the log must agree with."""
    report, log = Path(report), Path(log)
    if not log.is_file():
        raise FlowReportError(f"{log} is missing")
    counts = DRT_COUNT.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowReportError(f"{log} gives no violation count")
    if not report.is_file():
        raise FlowReportError(f"{report} is missing")
    entries = len(DRC_ENTRY.findall(report.read_text(errors="replace")))
    if entries != int(counts[-1]):
        raise FlowReportError(f"{report} lists {entries} violations, its log {counts[-1]}")
    return entries


def stage_cpu(log_dir):
    """CPU minutes of each stage of the flow, from the time line at the end of each step's log."""
    logs = sorted(Path(log_dir).glob("*.log"))
    if not logs:
        raise FlowReportError(f"no flow logs in {log_dir}")
    minutes = {name: 0.0 for name, _ in STAGES}
    for log in logs:
        stage = next((name for name, prefix in STAGES if log.name.startswith(prefix)), None)
        if stage is None:
            continue
        found = CPU.findall(log.read_text(errors="replace"))
        if not found:
            raise FlowReportError(f"{log} has no CPU time")
        minutes[stage] += sum(float(user) + float(system) for user, system in found) / 60
    empty = [name for name, value in minutes.items() if value == 0]
    if empty:
        raise FlowReportError(f"no log of stage {', '.join(empty)} in {log_dir}")
    return minutes


def figures(corners, violations):
    """The bench's figures from each corner's report and the router's violations.

    corners maps a corner's name to its parsed report; route_violations counts
    the router's violations and the antenna violations of the slow corner's session.
    Every corner's session must have timed each clock at the same period.
    """
    if not corners:
        raise FlowReportError("no corner timed")
    values = {}
    for name in PERIODS:
        found = {corner: report["periods"][name] for corner, report in corners.items()}
        if len(set(found.values())) != 1:
            raise FlowReportError(f"the corners' sessions disagree on {name}: {found}")
    values["fdiv_period_ns"] = next(iter(corners.values()))["periods"]["fdiv_period_ns"]
    for check in CHECKS:
        values[f"{check}_slack_ns"] = min(report["slack"][check, clock]
                                          for report in corners.values() for clock in CLOCKS)
    antennas = [report["design"]["antenna_violations"] for report in corners.values()]
    if len(set(antennas)) != 1:
        raise FlowReportError(f"antenna counts differ between corners: {antennas}")
    values["route_violations"] = violations + int(antennas[0])
    values["drc_violations"] = violations
    values["antenna_violations"] = int(antennas[0])
    for corner, report in corners.items():
        for (check, clock), slack in report["slack"].items():
            values[f"{check}_slack_{corner}_{clock}_ns"] = slack
    design = next(iter(corners.values()))["design"]
    values["cells"] = int(design["cells"])
    for name in ("cell_area_um2", "core_area_um2", "utilisation_pct"):
        values[name] = design[name]
    return values
