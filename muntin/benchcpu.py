"""CPU of each bench in a sign-off run folder."""

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

PRINTED = re.compile(r"^(?:model_)?cpu_min\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)


class CpuError(Exception):
    pass


@dataclass
class Run:
    bench: str
    name: str
    minutes: float
    printed: bool


def bench_of(folder):
    """A run's bench, with the planted fault that ran it, if any."""
    parts = Path(folder).parts
    bench = parts[-2]
    if "faults" in parts:
        return f"{parts[parts.index('faults') + 1]}/{bench}"
    return bench


def run_of(folder):
    """A run's CPU minutes: the total that a command bench prints, else its files' time span.

    A deck bench is one ngspice on one thread, so the span from its deck to
    its last output stands for its CPU.
    """
    folder = Path(folder)
    log = folder / "command.log"
    if log.exists():
        found = PRINTED.findall(log.read_text(errors="replace"))
        if found:
            return Run(bench_of(folder), folder.name, float(found[-1]), True)
    files = [path for path in folder.iterdir() if path.is_file()]
    if not files:
        raise CpuError(f"{folder} holds no files")
    times = [path.stat().st_mtime for path in files]
    return Run(bench_of(folder), folder.name, (max(times) - min(times)) / 60, False)


def runs(root):
    """Every bench run under root: a folder with a command or deck log in spec/BENCH/."""
    folders = {log.parent for pattern in ("command.log", "run.log") for log in Path(root).rglob(pattern)
               if log.parent.parent.parent.name == "spec"}
    if not folders:
        raise CpuError(f"no bench run under {root}")
    return [run_of(folder) for folder in sorted(folders)]


def table(found):
    benches = defaultdict(list)
    for run in found:
        benches[run.bench].append(run)
    lines = []
    for bench, items in sorted(benches.items(), key=lambda item: -sum(run.minutes for run in item[1])):
        total = sum(run.minutes for run in items)
        kind = "printed" if all(run.printed for run in items) else "file times"
        lines.append(f"{bench:<18} {total:8.1f}  {len(items):3d} runs  ({kind})")
    lines.append(f"{'sum':<18} {sum(run.minutes for run in found):8.1f}")
    return lines
