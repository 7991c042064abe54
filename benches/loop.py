"""Whole transistor loop: calibration on transistor counts, then lock at a fractional channel."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import calibration as cal  # noqa: E402
from muntin import lock, loopdeck, ngspice, pllbench, tank  # noqa: E402
from muntin.pllbench import BenchError  # noqa: E402

CHANNEL = 23.6
REF_PERIOD = 10e-9
PHASE_LEAD = 1e-9
DRIVER_DELAY = 0.1e-9
# settling to 50 ps takes about 1.4 us in the linear loop, and the lock test needs 0.5 us after it
RUN_TIME = 2.3e-6
ALIGN_RUN = 30e-9
POWER_WINDOW = 0.8e-6


def report(message):
    print(message, file=sys.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6,
                        help="length of the closed-loop run, shorter only while designing")
    run_time = parser.parse_args().run_us * 1e-6

    bench = pllbench.PllBench(*pllbench.environment(), CHANNEL, report)
    result = bench.calibrate()
    vctrl, kvco = bench.lock_voltage(result.band)
    pllbench.print_calibration(result, kvco, vctrl)

    # the reference leads the divider's first steady edge by the preset error
    align = bench.closed_loop("align", result, vctrl, "0", ALIGN_RUN).vectors
    edges = lock.rising_edges(align["time"], align["v(fdiv)"], bench.vdd / 2)
    if edges.size < 2:
        raise BenchError("the divider gave fewer than two edges in the alignment run")
    first = lock.steady_edge(edges, REF_PERIOD)
    lead = PHASE_LEAD + DRIVER_DELAY
    reference = loopdeck.reference_pwl(
        loopdeck.reference_edges(edges, first, lead, REF_PERIOD, run_time + REF_PERIOD), bench.vdd)

    run = bench.closed_loop("loop", result, vctrl, reference, run_time)
    vectors = run.vectors
    time = vectors["time"]
    stop = time[-1]
    print(f"cpu_min_per_us = {run.cpu_s / 60 / (stop * 1e6):.2f}")
    if stop < run_time * 0.999:
        raise BenchError(f"the loop run stopped at {stop * 1e6:.3f} us")

    # the start-up edges, the same as in the alignment run, are left out
    level = bench.vdd / 2
    feedback = lock.rising_edges(time, vectors["v(fdiv)"], level)
    oscillator = tank.crossings(time, vectors["v(xpll.tankp)"], vectors["v(xpll.tankn)"])
    period = lock.mean_period(oscillator[oscillator > stop - lock.RESIDUAL_WINDOW])
    reference = lock.rising_edges(time, vectors["v(ref)"], level)
    judged = lock.judge(time, vectors["v(vctrl)"], reference[reference > first - lead - REF_PERIOD / 4],
                        feedback[feedback > first - REF_PERIOD / 4], period, CHANNEL)
    power = lock.supply_power(time, bench.vdd, [vectors["i(vvdda)"], vectors["i(vvddd)"]],
                              stop - POWER_WINDOW, stop)
    vdum = lock.vdum_peak(time, vectors["v(xpll.vdum)"], vectors["v(xpll.icp)"])

    print(f"locked = {int(judged.locked)}")
    print(f"slipped = {int(judged.slipped)}")
    if judged.settle is not None:
        print(f"settle_us = {judged.settle * 1e6:.3f}")
    print(f"residual_rms_ps = {judged.residual_rms * 1e12:.2f}")
    print(f"phase_offset_ps = {judged.final_mean * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vdum_mv = {vdum * 1e3:.1f}")
    moduli = np.asarray(judged.moduli)
    print(f"moduli = {judged.distinct_moduli}")
    print(f"modulus_mean = {moduli.mean():.4f}")
    print(f"modulus_min = {moduli.min()}")
    print(f"modulus_max = {moduli.max()}")
    print(f"vctrl_end_v = {lock.window_mean(time, vectors['v(vctrl)'], stop - 0.4e-6, stop):.4f}")
    np.savetxt(bench.folder / "residual.txt", np.column_stack([judged.times, judged.residual]),
               header="time_s residual_s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, cal.CalibrationError, lock.MeasureError) as error:
        sys.exit(f"loop bench: {error}")
