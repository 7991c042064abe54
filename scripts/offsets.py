#!/usr/bin/env python3
"""Print the loop's static offset, settled and not, against the model bench's at each corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from muntin import offsets  # noqa: E402

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", default="build/signoff", help="sign-off build folder of the loop runs")
    parser.add_argument("--model", default="build/signoff", help="sign-off build folder of the model runs")
    parser.add_argument("--corners", default=",".join(offsets.CORNERS))
    arguments = parser.parse_args()
    try:
        print("\n".join(offsets.lines(offsets.rows(arguments.loop, arguments.model, arguments.corners.split(",")))))
    except offsets.OffsetError as error:
        sys.exit(f"offsets: {error}")
