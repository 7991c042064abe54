"""Batch ngspice runs and the reading of their logs."""

import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from muntin.rawfile import RawFileError, read_raw

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
TAIL_LINES = 15
REAP_POLL_S = 0.05


class SimulationError(Exception):
    pass


class OperatingPointError(SimulationError):
    """The operating point failed before any transient step was taken."""


@dataclass
class Run:
    vectors: dict
    cpu_s: float


def failure(text):
    """Return None for a clean log, else the error class and the lines that show it."""
    # a failed dynamic gmin stepping falls back to true gmin stepping, which can
    # report success on a state far from any solution, so the transient that follows
    # starts from a wrong state and counts as a failed operating point
    if "stepping failed" in text:
        return OperatingPointError, [line for line in text.splitlines() if "stepping failed" in line]

    # model functions report out-of-range arguments during Newton steps and recover
    errors = [
        line for line in text.splitlines()
        if ("Error" in line and "out of range for" not in line)
        or "aborted" in line or "Timestep too small" in line
    ]
    if errors:
        return SimulationError, errors
    return None


def _reap(process, log, poll_s):
    """Exit status and user CPU seconds of a run, killing it once its log shows a failed operating point."""
    checked = time.monotonic()
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid == process.pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime
        # the log shows a failed operating point long before a long transient would end
        if time.monotonic() - checked >= poll_s:
            checked = time.monotonic()
            if "stepping failed" in log.read_text(errors="replace"):
                process.kill()
        time.sleep(REAP_POLL_S)


def run(deck, raw=True, poll_s=5):
    """Run one deck in its own folder, stopping it early on a failed operating point.

    The CPU time is the run's own, read when it is reaped, so that runs
    started side by side from threads each report their own.
    """
    deck = Path(deck)
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        status, cpu = _reap(process, log, poll_s)

    text = log.read_text(errors="replace")
    found = failure(text)
    if found is None and status != 0:
        found = SimulationError, text.splitlines()
    if found is not None:
        kind, lines = found
        tail = "\n".join(lines[-TAIL_LINES:])
        raise kind(f"ngspice failed on {deck.name} after {cpu / 60:.1f} CPU minutes (log {log}):\n{tail}")

    if not raw:
        return Run({}, cpu)
    try:
        return Run(read_raw(deck.with_suffix(".raw")), cpu)
    except RawFileError as error:
        raise SimulationError(str(error)) from error
