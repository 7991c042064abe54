"""Sequences bench: pll_ctrl in Icarus closed around the loop model of every corner's loop table."""

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import logicbench, looptable, seqfigures  # noqa: E402

RTL = [ROOT / "rtl" / name for name in (
    "pll_pkg.sv", "mash111.sv", "freq_counter.sv", "lock_detect.sv", "ref_watchdog.sv",
    "cal_fsm.sv", "regs.sv", "sequencer.sv", "pll_ctrl.sv")]
CASES = ROOT / "tests" / "sequences"
LOGIC = ROOT / "tests" / "logic"
CASE_MODULE = "sequence_cases"
CORNERS = seqfigures.CORNERS
RECORDS = "case_records.jsonl"
FORMATS = {"cold_lock_us": ".2f", "ref_loss_us": ".3f", "holdover_pct": ".3f", "holdover_drift_pct": ".3f"}


class BenchError(Exception):
    pass


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def case_module(name):
    """Folder and module of a case module: a name in tests/sequences, or the path of a .py file."""
    path = Path(name)
    if path.suffix == ".py":
        return path.resolve().parent, path.stem
    return CASES, name


def run_cases(folder, module=CASE_MODULE, environment=None):
    """Runs a case module and returns each case's pass or fail and the records that the cases wrote."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    # every case reads the loop of its corner, so a missing table stops the bench
    tables = Path(os.environ.get("MUNTIN_LOOP_DIR", looptable.TABLES))
    for corner in CORNERS:
        looptable.load(corner, tables)

    source, name = case_module(module)
    if not (source / f"{name}.py").is_file():
        raise BenchError(f"no case module {source / f'{name}.py'}")
    folder.mkdir(parents=True, exist_ok=True)
    records = folder / RECORDS
    records.unlink(missing_ok=True)
    sys.path[:0] = [str(source), str(CASES), str(LOGIC)]
    build = folder / "cocotb"
    extra = {"SEQUENCE_DIR": str(folder), "MUNTIN_LOOP_DIR": str(tables.resolve())}
    extra.update(environment or {})
    try:
        runner = get_runner("icarus")
        runner.build(sources=RTL, hdl_toplevel="pll_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "cocotb_build.log")
        results = runner.test(test_module=name, hdl_toplevel="pll_ctrl", build_dir=build, test_dir=build,
                              results_xml=str(folder / f"{name}.xml"), extra_env=extra,
                              log_file=folder / f"{name}.log")
    except (Exception, SystemExit) as error:
        # the runner exits when the simulator does
        raise BenchError(f"cocotb on Icarus did not run ({type(error).__name__}: {error})") from None
    if not Path(results).is_file():
        raise BenchError(f"cocotb wrote no results ({folder / f'{name}.log'})")
    cases = logicbench.case_results(Path(results).read_text())
    declared = logicbench.declared_cases((source / f"{name}.py").read_text())
    if sorted(cases) != sorted(declared):
        raise BenchError(f"cases run {sorted(cases)} differ from those declared {sorted(declared)}")
    if not records.is_file():
        raise BenchError(f"the cases wrote no record ({folder / f'{name}.log'})")
    written = seqfigures.read_records(records.read_text())
    if len(written) != len(cases):
        raise BenchError(f"{len(written)} case records for {len(cases)} cases ({records})")
    missed = sum(not passed for passed in cases.values())
    if missed != sum(not record.passed for record in written):
        raise BenchError(f"{missed} cases failed in cocotb's results against "
                         f"{sum(not record.passed for record in written)} in the records")
    return cases, written


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--module", default=CASE_MODULE,
                        help="case module in tests/sequences, or the path of one elsewhere")
    arguments = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequences")).resolve()
    try:
        cases, records = run_cases(folder, arguments.module)
        for record in records:
            print(record.line)
        seqfigures.check_ran(records)
        figures = seqfigures.figures(records)
    except (BenchError, logicbench.ResultError, looptable.LoopTableError, seqfigures.RecordError) as error:
        print(f"sequences bench error: {error}", file=sys.stderr)
        return 1

    for name, passed in cases.items():
        if not passed:
            print(f"missed case: {name}")
    print(f"failures = {sum(not passed for passed in cases.values())}")
    print(f"cases = {len(cases)}")
    if figures:
        print("worst corners: " + ", ".join(f"{name} {corner}" for name, (_, corner) in figures.items()))
    for name, (value, _) in figures.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
