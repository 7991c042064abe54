"""Elements, zero and poles of the loop filter from its simulated impedances, the oscillator at rest."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from muntin import loopfilter  # noqa: E402


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / loopfilter.AC_FILE
    try:
        measured = loopfilter.measure(path)
    except loopfilter.BlockError as error:
        sys.exit(f"filter fit: {error}")
    rest = measured.rest_load()
    for line in loopfilter.report_lines(measured.elements, rest, prefix=""):
        print(line)
    print(f"varactor_load_rest_pf = {rest * 1e12:.3f}")
    print(f"icp_leak_ns = {measured.leak * 1e9:.2f}")


if __name__ == "__main__":
    main()
