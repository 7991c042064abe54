#!/usr/bin/env python3
"""Copy each corner's loop from a model bench run folder into tests/cases/loop/CORNER.json."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import looptable, preflight  # noqa: E402


def supply(corner):
    import tomllib
    record = tomllib.loads(preflight.LIMITS.read_text())
    return next(entry["vdd"] for entry in record["corner"] if entry["name"] == corner)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the model bench's spec folder, holding one folder a corner")
    parser.add_argument("--source", required=True, help="the command that made the runs")
    parser.add_argument("--out", default=str(looptable.TABLES))
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in preflight.corners():
        try:
            record = looptable.from_run(Path(arguments.runs) / corner, corner, supply(corner), arguments.source)
            looptable.write(out / f"{corner}.json", record)
            table = looptable.load(corner, out)
        except looptable.LoopTableError as error:
            sys.exit(f"loop tables: {error}")
        print(f"{corner}: lock time {table.lock_time(23.6) * 1e6:.2f} us at 23.6")


if __name__ == "__main__":
    main()
