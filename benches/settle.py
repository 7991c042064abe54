"""Settling run: loop blocks in transistors, oscillator and divider as a phase-domain model fitted at the corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import calibration as cal  # noqa: E402
from muntin import lock, loopdeck, ngspice, phasedomain, pllbench  # noqa: E402
from muntin.pllbench import LOOP_STEP, REF_PERIOD, RUN_TIME, STEP_LEAD, STEP_TIME, BenchError  # noqa: E402

CHANNEL = 23.6
ALIGN_RUN = 40e-9
DIVIDER_RUN = 40e-9
DIVIDER_MODULUS = 23
# icp steps once the oscillator's start-up has died away, and vctrl has followed it by the end
LOAD_STEP_TIME = 100e-9
LOAD_STEP = 20e-3
LOAD_RUN = 170e-9
# the model runs hold no tank, so their limit is the scale of their fastest edges (the
# reference's 40 ps rise, the model fdiv's eighth of a cycle), as in the charge decks; at tt,
# 50 and 100 ps kept the residual within 1.3 ps of the 8 ps run's in every cycle, for under
# a third of its CPU
SETTLE_STEP = 50e-12
SAVES = ["v(ref)", "v(fdiv)", "v(vctrl)", "v(xpll.icp)"] + phasedomain.model_saves()


def report(message):
    print(message, file=sys.stderr)


def load_run(bench, result, vctrl, divider):
    """The running tank's load on vctrl: a step of icp through R3, with the tank and without it."""
    path = bench.folder / "r3.sp"
    path.write_text(phasedomain.resistor_deck(bench.header, bench.netlist))
    ngspice.run(path, raw=False)
    resistance = phasedomain.resistance_of(path.with_suffix(".log").read_text())

    step = (LOAD_STEP_TIME, LOAD_STEP)
    held = bench.held_oscillator("load", result, vctrl, LOAD_RUN, step=step, saves=["v(xpll.icp)", "v(vctrl)"],
                                 divider=divider)
    vectors = held.vectors
    loaded, sink = phasedomain.step_load(vectors["time"], vectors["v(vctrl)"], vectors["v(xpll.icp)"],
                                         resistance, LOAD_STEP_TIME)
    path = bench.folder / "filter_step.sp"
    path.write_text(phasedomain.filter_step_deck(bench.header, bench.netlist, vctrl, step, LOAD_RUN))
    vectors = ngspice.run(path).vectors
    own, _ = phasedomain.step_load(vectors["time"], vectors["v(vctrl)"], vectors["v(icp)"], resistance,
                                   LOAD_STEP_TIME)
    print(f"r3_kohm = {resistance / 1e3:.3f}")
    print(f"filter_vctrl_pf = {own * 1e12:.3f}")
    print(f"tank_load_pf = {(loaded - own) * 1e12:.3f}")
    print(f"tank_sink_ua = {sink * 1e6:.3f}")
    return loaded - own, sink


def model_run(bench, result, vctrl, name, reference, tran, lines, top, step):
    levels = loopdeck.controls(result.band, code=result.code, pump=True)
    preset = [line for line in loopdeck.preset_lines(vctrl) if line != loopdeck.KICK]
    body = loopdeck.reference_lines(reference) + lines + preset
    deck = loopdeck.Deck(name, bench.header, bench.netlist, bench.vdd, levels, body, tran, step=step, saves=SAVES,
                         top=top)
    return bench.solve(deck)


def main(run_time, step, divider):
    if step > phasedomain.COSIM_DELAY:
        raise BenchError(f"a time-step limit of {step * 1e12:g} ps exceeds the model's co-simulation delay")
    bench = pllbench.PllBench(*pllbench.environment(), CHANNEL, report, settled=True, time_step=LOOP_STEP)
    result = bench.calibrate()
    vctrl, kvco = bench.lock_voltage(result.band)
    pllbench.print_calibration(bench, result, kvco, vctrl)

    # model fitted to this bench's own transistor runs
    voltages = bench.level_voltages()
    frequencies = [bench.frequency(result.band, level) for level in range(cal.LEVELS)]
    delay, width, period = phasedomain.divider_run(bench, result.band, DIVIDER_MODULUS, DIVIDER_RUN)
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    print(f"fdiv_width_cycles = {width:.2f}")
    top = bench.folder / "pll_model_top.spice"
    top.write_text(phasedomain.reduced_top((ROOT / "spice/pll_analog.spice").read_text()))
    vvp = phasedomain.build_cosim(bench.folder / "phase_cosim", CHANNEL, width * period, state=bench.pattern)
    load = load_run(bench, result, vctrl, divider)
    lines = phasedomain.model_lines(voltages, frequencies, delay / period, vvp, load)

    # the same preset and reference step as the loop bench's
    align = model_run(bench, result, vctrl, "align", "0", ALIGN_RUN, lines, top, step).vectors
    reference, first, lead = bench.preset_reference(align, run_time + REF_PERIOD)

    run = model_run(bench, result, vctrl, "settle", reference, run_time, lines, top, step)
    vectors = run.vectors
    time = vectors["time"]
    stop = time[-1]
    print(f"cpu_min_per_us = {run.cpu_s / 60 / (stop * 1e6):.2f}")
    if stop < run_time * 0.999:
        raise BenchError(f"the settling run stopped at {stop * 1e6:.3f} us")

    final = time > stop - lock.RESIDUAL_WINDOW
    phase = vectors["v(phase)"]
    oscillator = (time[final][-1] - time[final][0]) / (phase[final][-1] - phase[final][0])
    judged = lock.judge_waveforms(time, vectors["v(vctrl)"], vectors["v(ref)"], vectors["v(fdiv)"],
                                  bench.vdd / 2, first, lead, REF_PERIOD, oscillator, CHANNEL, bench.pattern,
                                  STEP_TIME, STEP_LEAD)
    for line in lock.report_lines(judged):
        print(line)
    print(f"vctrl_end_v = {lock.window_mean(time, vectors['v(vctrl)'], stop - 0.4e-6, stop):.4f}")
    print(f"cpu_min = {pllbench.cpu_minutes():.2f}")
    np.savetxt(bench.folder / "residual.txt", np.column_stack([judged.times, judged.residual]),
               header="time_s residual_s")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6, help="length of the settling run")
    parser.add_argument("--step-ps", type=float, default=SETTLE_STEP * 1e12,
                        help="time-step limit of the settling run")
    parser.add_argument("--load-divider", action="store_true", help="the divider in the tank's load run")
    arguments = parser.parse_args()
    try:
        main(arguments.run_us * 1e-6, arguments.step_ps * 1e-12, arguments.load_divider)
    except (BenchError, ngspice.SimulationError, cal.CalibrationError, lock.MeasureError,
            phasedomain.ModelError) as error:
        sys.exit(f"settle bench: {error}")
