"""Logic bench: the cocotb cases of pll_ctrl, its holdover testbench and the reset test, all in Icarus."""

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import holdover  # noqa: E402
from muntin import logicbench  # noqa: E402
from muntin import tuningtable as tuning  # noqa: E402

RTL = [ROOT / "rtl" / name for name in (
    "pll_pkg.sv", "mash111.sv", "freq_counter.sv", "lock_detect.sv", "ref_watchdog.sv",
    "cal_fsm.sv", "regs.sv", "sequencer.sv", "pll_ctrl.sv")]
CASES = ROOT / "tests" / "logic"
CASE_MODULE = "pll_ctrl_cases"
RESET_BENCH = ROOT / "tests" / "rtl" / "pll_ctrl_reset_tb.sv"
CORNERS = ("tt", "ss", "ff")
WATCHDOG_CASE = "reference_watchdog"


class BenchError(Exception):
    pass


def cpu_minutes(who=resource.RUSAGE_CHILDREN):
    used = resource.getrusage(who)
    return (used.ru_utime + used.ru_stime) / 60


def run_cases(folder):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    # every case reads the tuning of its corner, so a missing table stops the bench
    tables = Path(os.environ.get("MUNTIN_TUNING_DIR", tuning.TABLES))
    for corner in CORNERS:
        tuning.load(corner, tables)

    # the runner hands its own sys.path to the simulator's Python
    sys.path[:0] = [str(CASES)]
    build = folder / "cocotb"
    try:
        runner = get_runner("icarus")
        runner.build(sources=RTL, hdl_toplevel="pll_ctrl", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=folder / "cocotb_build.log")
        results = runner.test(test_module=CASE_MODULE, hdl_toplevel="pll_ctrl", build_dir=build,
                              test_dir=build, results_xml=str(folder / "results.xml"),
                              log_file=folder / "cocotb.log")
    except Exception as error:
        raise BenchError(f"cocotb on Icarus did not run ({type(error).__name__}: {error})") from None
    if not Path(results).is_file():
        raise BenchError(f"cocotb wrote no results ({folder / 'cocotb.log'})")
    cases = logicbench.case_results(Path(results).read_text())
    declared = logicbench.declared_cases((CASES / f"{CASE_MODULE}.py").read_text())
    if sorted(cases) != sorted(declared):
        raise BenchError(f"cases run {sorted(cases)} differ from those declared {sorted(declared)}")
    return cases


def run_reset_test(folder):
    binary = folder / "pll_ctrl_reset_tb.vvp"
    for command in (["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in RTL + [RESET_BENCH]],
                    ["vvp", "-n", str(binary)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise BenchError(f"{command[0]} did not run: {error}") from None
        if done.returncode:
            raise BenchError(f"{command[0]} failed: {done.stderr.strip() or done.stdout.strip()}")
    (folder / "reset.log").write_text(done.stdout)
    return logicbench.figure(done.stdout, "unknown_outputs")


def run_watchdog(folder):
    """The holdover testbench at each channel; returns its failures, figures and CPU minutes."""
    start = cpu_minutes()
    binary = folder / "pll_ctrl_holdover_tb.vvp"
    holdover.compile_testbench(RTL, binary)
    texts, found = [], []
    for channel in holdover.CHANNELS:
        text = holdover.run_channel(binary, channel, folder / f"holdover_{channel:.6f}.log")
        texts.append(text)
        found += holdover.failures(text, channel)
    return found, holdover.figures(texts), cpu_minutes() - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown = run_reset_test(folder)
        print(f"unknown_outputs = {unknown}")
        watchdog_failures, watchdog_figures, watchdog_cpu = run_watchdog(folder)
        cases = run_cases(folder)
    except (BenchError, logicbench.ResultError, tuning.TuningError, holdover.HoldoverError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for line in watchdog_failures:
        print(f"{WATCHDOG_CASE}: {line}")
    for name, value in watchdog_figures.items():
        print(f"{name} = {value:g}")
    print(f"watchdog_cpu_min = {watchdog_cpu:.2f}")
    cases[WATCHDOG_CASE] = not watchdog_failures

    for name, passed in cases.items():
        if not passed:
            print(f"missed case: {name}")
    print(f"failures = {sum(not passed for passed in cases.values())}")
    print(f"cases = {len(cases)}")
    print(f"cpu_min = {cpu_minutes(resource.RUSAGE_SELF) + cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
