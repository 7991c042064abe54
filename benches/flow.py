#!/usr/bin/env python3
"""pll_ctrl through the OpenROAD flow scripts on sky130hd, then timed at the slow and fast corners."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import flowreport  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "pll_ctrl.sdc"
TIMING = ROOT / "flow" / "corner_timing.tcl"
RC_RULES = "{pdk}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre"

# slow Liberty with maximum RC, fast with minimum
CORNERS = {"slow": ("SLOW_LIB_FILES", "max"), "fast": ("FAST_LIB_FILES", "min")}


def run(command, log, env):
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        sys.exit(f"flow: {' '.join(map(str, command))} failed with {status}, see {log}")


def flow_variables(make, names):
    printed = subprocess.run(make + [f"print-{name}" for name in names], capture_output=True,
                             text=True, check=True).stdout
    values = dict(line.split(": ", 1) for line in printed.splitlines() if ": " in line)
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        sys.exit(f"flow: the flow does not set {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work / 'orfs'}"]
    where = flow_variables(make, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])

    # the stock flow to the final database and GDS
    # The work folder is emptied first, because make would take an earlier run's results as up to date.
    shutil.rmtree(work / "orfs", ignore_errors=True)
    start = time.time()
    run(make + ["finish"], work / "flow.log", env)

    # each corner in a session of its own
    reports = {}
    for corner, (liberty, rc) in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], work / f"timing_{corner}.log",
            dict(env, FLOW_ODB=f"{where['RESULTS_DIR']}/6_final.odb", FLOW_LIBERTY=where[liberty],
                 FLOW_RC_RULES=RC_RULES.format(pdk=os.environ["PDK_ROOT"], rc=rc), FLOW_SDC=str(SDC),
                 FLOW_REPORT=str(report), FLOW_SPEF=str(work / f"6_final_{corner}.spef")))
        if not report.is_file():
            sys.exit(f"flow: {report} is missing")
        reports[corner] = flowreport.corner_report(report.read_text())
    wall = (time.time() - start) / 60

    violations = flowreport.drc_violations(f"{where['REPORTS_DIR']}/5_route_drc.rpt",
                                           f"{where['LOG_DIR']}/5_2_route.log")
    values = flowreport.figures(reports, violations)
    for stage, minutes in flowreport.stage_cpu(where["LOG_DIR"]).items():
        values[f"cpu_{stage}_min"] = minutes
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["wall_min"] = wall
    values["cpu_min"] = (children.ru_utime + children.ru_stime) / 60
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (flowreport.FlowReportError, OSError, subprocess.CalledProcessError, KeyError) as error:
        sys.exit(f"flow: {error}")
