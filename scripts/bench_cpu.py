#!/usr/bin/env python3
"""Print the CPU minutes of each bench under a sign-off build folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from muntin import benchcpu  # noqa: E402

if __name__ == "__main__":
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    try:
        print(f"{'bench':<18} CPU minutes")
        print("\n".join(benchcpu.table(benchcpu.runs(root))))
    except benchcpu.CpuError as error:
        sys.exit(f"bench CPU: {error}")
