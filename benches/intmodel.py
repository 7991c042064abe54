"""Integration model bench: the model against pll_ctrl and the loop tables, and its planted faults."""

import argparse
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import intmodel, looptable  # noqa: E402

MODEL = ROOT / "rtl" / "model"
FAULTS = sorted((ROOT / "tests" / "faults").glob("intmodel_*.patch"))


def planted(patch, folder):
    """The model with a fault's patch applied, in a folder of its own."""
    copy = folder / patch.stem
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(MODEL, copy / "rtl" / "model")
    applied = subprocess.run(["patch", "-p1", "--quiet", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise intmodel.ModelTableError(f"{patch.name} does not apply: {applied.stdout}{applied.stderr}")
    return copy / "rtl" / "model"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "intmodel"))
    parser.add_argument("--corners", nargs="+", default=list(intmodel.CORNERS))
    options = parser.parse_args()
    folder = Path(options.folder)
    failures, rows, stops = [], [], []
    try:
        if intmodel.INCLUDE.read_text() != intmodel.generate():
            failures.append(f"{intmodel.INCLUDE.name} is not what the loop tables give; "
                            f"run python3 {intmodel.GENERATOR}")
        folder.mkdir(parents=True, exist_ok=True)
        intmodel.compile_alone(MODEL, folder)
        print("the model compiles alone in Icarus")
        tables = {corner: looptable.load(corner) for corner in options.corners}
        for corner in options.corners:
            text = intmodel.run_bench(corner, MODEL, folder)
            found, lock_rows = intmodel.judge(text, corner, tables[corner], intmodel.CHECKS)
            failures += found
            rows += lock_rows
            stops += [(corner, stop) for stop in intmodel.stops(text, corner)]

        # every planted fault must fail the short bench at tt
        for patch in FAULTS:
            text = intmodel.run_bench("tt", planted(patch, folder / "faults"), folder / "faults" / patch.stem,
                                      quick=True)
            found, _ = intmodel.judge(text, "tt", looptable.load("tt"), intmodel.QUICK_CHECKS,
                                      intmodel.QUICK_CHANNELS)
            print(f"fault {patch.stem}: {'; '.join(found) or 'passed the bench'}")
            if not found:
                failures.append(f"the planted fault {patch.stem} passes the bench")
        if not FAULTS:
            failures.append("no planted fault in tests/faults")
    except (intmodel.ModelTableError, looptable.LoopTableError, OSError) as error:
        failures.append(str(error))

    print("corner channel lock_us table_us error_pct")
    for corner, channel, measured, expected, error in rows:
        print(f"{corner} {channel:.1f} {measured:.3f} {expected:.3f} {100 * error:+.3f}")
    print("corner stop_cycles rtl_fall_ns model_fall_ns rtl_relock_us model_relock_us")
    for corner, stop in stops:
        print(f"{corner} {stop['stop_cycles']:.0f} {stop['rtl_fall_ns']:.1f} {stop['model_fall_ns']:.1f} "
              f"{stop['rtl_relock_us']:.3f} {stop['model_relock_us']:.3f}")
    for failure in failures:
        print(f"FAIL {failure}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model_test_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    print(f"model_test = {'PASS' if not failures else 'FAIL'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
