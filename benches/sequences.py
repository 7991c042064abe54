"""Sequences bench: pll_ctrl in Icarus closed around the loop model of every corner's loop table."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import logicbench, looptable  # noqa: E402

RTL = [ROOT / "rtl" / name for name in (
    "pll_pkg.sv", "mash111.sv", "freq_counter.sv", "lock_detect.sv", "ref_watchdog.sv",
    "cal_fsm.sv", "regs.sv", "sequencer.sv", "pll_ctrl.sv")]
CASES = ROOT / "tests" / "sequences"
LOGIC = ROOT / "tests" / "logic"
CASE_MODULE = "sequence_cases"
CORNERS = ("tt", "ss", "ff")
LINES = "case_lines.txt"


class BenchError(Exception):
    pass


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run_cases(folder, module=CASE_MODULE, environment=None):
    """Runs a case module of tests/sequences and returns each case's pass or fail and its printed line."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    # every case reads the loop of its corner, so a missing table stops the bench
    tables = Path(os.environ.get("MUNTIN_LOOP_DIR", looptable.TABLES))
    for corner in CORNERS:
        looptable.load(corner, tables)

    folder.mkdir(parents=True, exist_ok=True)
    lines = folder / LINES
    lines.unlink(missing_ok=True)
    sys.path[:0] = [str(CASES), str(LOGIC)]
    build = folder / "cocotb"
    extra = {"SEQUENCE_DIR": str(folder), "MUNTIN_LOOP_DIR": str(tables.resolve())}
    extra.update(environment or {})
    try:
        runner = get_runner("icarus")
        runner.build(sources=RTL, hdl_toplevel="pll_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "cocotb_build.log")
        results = runner.test(test_module=module, hdl_toplevel="pll_ctrl", build_dir=build, test_dir=build,
                              results_xml=str(folder / f"{module}.xml"), extra_env=extra,
                              log_file=folder / f"{module}.log")
    except Exception as error:
        raise BenchError(f"cocotb on Icarus did not run ({type(error).__name__}: {error})") from None
    if not Path(results).is_file():
        raise BenchError(f"cocotb wrote no results ({folder / f'{module}.log'})")
    cases = logicbench.case_results(Path(results).read_text())
    declared = logicbench.declared_cases((CASES / f"{module}.py").read_text())
    if sorted(cases) != sorted(declared):
        raise BenchError(f"cases run {sorted(cases)} differ from those declared {sorted(declared)}")
    printed = lines.read_text().splitlines() if lines.is_file() else []
    if len(printed) != len(cases):
        raise BenchError(f"{len(printed)} case lines for {len(cases)} cases ({lines})")
    return cases, printed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--module", default=CASE_MODULE)
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequences")).resolve()
    try:
        cases, printed = run_cases(folder, arguments.module)
    except (BenchError, logicbench.ResultError, looptable.LoopTableError) as error:
        print(f"sequences bench error: {error}", file=sys.stderr)
        return 1

    for line in printed:
        print(line)
    for name, passed in cases.items():
        if not passed:
            print(f"missed case: {name}")
    print(f"failures = {sum(not passed for passed in cases.values())}")
    print(f"cases = {len(cases)}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
