#!/usr/bin/env python3
"""Run each bench at each corner crossing under signoff sim, then judge the figures."""

import argparse
import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from muntin import crossings  # noqa: E402

# the longest benches first, so that they start first
BENCHES = ["model", "settle", "div", "tspc", "vco", "filter", "pump_dc", "pfd", "bias"]


def write_configs(out):
    chosen = list(crossings.CROSSINGS.values())
    for config in (crossings.DEFAULT_CONFIG, *crossings.CONFIGS.values()):
        text = crossings.config_text(f"signoff/{config}.toml", f"crossings-{config}", chosen)
        (out / f"{config}.toml").write_text(text)


def run(out, bench, crossing):
    folder = out / "runs" / crossing / bench
    log = out / "logs" / f"{bench}.{crossing}.log"
    command = ["signoff", "sim", "-j", "1", "--out", str(folder), str(out / f"{crossings.config_of(bench)}.toml"),
               bench, "--corner", crossing]
    start = time.monotonic()
    with open(log, "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
        # wait4 gives the CPU of signoff and of the ngspice runs that it waited for
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall = (time.monotonic() - start) / 60
    print(f"{bench} {crossing}: exit {process.returncode}, {minutes:.2f} CPU minutes, {wall:.2f} wall minutes, {log}",
          flush=True)
    return {"bench": bench, "crossing": crossing, "exit": process.returncode, "cpu_min": f"{minutes:.2f}",
            "wall_min": f"{wall:.2f}"}


def report(out, benches, names):
    rows = [row for config in {crossings.config_of(bench) for bench in benches}
            for row in crossings.read_limits(f"signoff/{config}.limits.toml")]
    verdicts = []
    for crossing in names:
        for bench in benches:
            verdicts += crossings.judge(rows, bench, crossing, out / "runs" / crossing / bench / "spec" / bench / crossing,
                                        out / "logs" / f"{bench}.{crossing}.log")
    lines = crossings.table(verdicts, names)
    found = crossings.misses(verdicts)
    costs = out / "cpu.csv"
    if costs.is_file():
        with open(costs) as stream:
            spent = {(item["bench"], item["crossing"]): item["cpu_min"] for item in csv.DictReader(stream)}
        lines += ["", "| bench | " + " | ".join(names) + " |", "|---" * (1 + len(names)) + "|"]
        lines += [f"| {bench} | " + " | ".join(spent.get((bench, name), "") for name in names) + " |" for bench in benches]
    lines += ["", *(found or ["every row met"])]
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return any(verdict.fault or not (verdict.met or verdict.row.stretch) for verdict in verdicts)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossings", default=" ".join(crossings.CROSSINGS))
    parser.add_argument("--benches", default=" ".join(BENCHES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", action="store_true", help="judge the runs already in --out")
    args = parser.parse_args()
    names, benches = args.crossings.split(), args.benches.split()
    if unknown := [name for name in names if name not in crossings.CROSSINGS]:
        sys.exit(f"crossings: no crossing {' '.join(unknown)}")
    if unknown := [bench for bench in benches if bench not in BENCHES]:
        sys.exit(f"crossings: no bench {' '.join(unknown)}")
    benches = sorted(benches, key=BENCHES.index)
    out = Path(args.out)

    if not args.table:
        (out / "logs").mkdir(parents=True, exist_ok=True)
        write_configs(out)
        jobs = [(bench, name) for bench in benches for name in names]
        with ThreadPoolExecutor(args.jobs) as pool:
            done = list(pool.map(lambda job: run(out, *job), jobs))
        # a narrowed run keeps the other runs' lines
        kept = []
        if (out / "cpu.csv").is_file():
            with open(out / "cpu.csv") as stream:
                kept = [item for item in csv.DictReader(stream) if (item["bench"], item["crossing"]) not in jobs]
        with open(out / "cpu.csv", "w", newline="") as stream:
            writer = csv.DictWriter(stream, ["bench", "crossing", "exit", "cpu_min", "wall_min"])
            writer.writeheader()
            writer.writerows(kept + done)

    try:
        failed = report(out, benches, names)
    except crossings.CrossingError as error:
        sys.exit(f"crossings: {error}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
