"""Phase-domain model fed by block runs at the corner, and the whole transistor loop against it.

python3 benches/pll.py model   block runs, calibration at every channel, loop, noise, lock time, spur
python3 benches/pll.py loop    calibration on transistor counts, the whole transistor loop, the model
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import blockruns, channels, charge, lock, loopdeck, loopfilter, loopmodel  # noqa: E402
from muntin import ngspice, noise, pllbench, pumpnoise, spur, startup, tank  # noqa: E402
from muntin import calibration as cal  # noqa: E402
from muntin.blockdeck import BlockError, Corner  # noqa: E402
from muntin.pllbench import PRESET_LEAD, REF_PERIOD, BenchError  # noqa: E402

CHANNEL = 23.6
PACKAGE = ROOT / "rtl" / "pll_pkg.sv"
# settling to 50 ps takes about 1.4 us in the linear loop, and the lock test needs 0.5 us after it
RUN_TIME = 2.3e-6
ALIGN_RUN = 30e-9
POWER_WINDOW = 0.8e-6
DROP_WINDOW = 0.4e-6
# set to 1 for the whole tuning table, which the logic bench's tables need
WHOLE_TABLE = "MUNTIN_WHOLE_TUNING"


def report(message):
    print(message, file=sys.stderr)


def emit(lines):
    for line in lines:
        print(line)


# model bench

def model_bench():
    corner = Corner.from_environment()
    table = blockruns.tuning_points(corner)
    currents = blockruns.pump_currents(corner)
    filter_ = blockruns.loop_filter(corner)

    # the calibration at every channel picks the tuning points that are run
    locks = {channel: channels.lock_of(table, corner.vdd, channel)
             for channel in channels.CHANNELS + (spur.NEAR_INTEGER_CHANNEL,)}
    if os.environ.get(WHOLE_TABLE) == "1":
        table.fill()
    blockruns.report_tuning(corner, table)

    # the running tank's load at the loop bench's channel, carried to the others by the load at rest
    band, vlock = locks[CHANNEL]
    loads = blockruns.running_load(corner, band, vlock, sorted({vctrl for _, vctrl in locks.values()}))
    elements = loopfilter.Elements(filter_.r1, filter_.c1, filter_.c2, filter_.r3, filter_.c3)
    emit(loopfilter.report_lines(elements, loads.running, prefix="model_filter_"))

    def filter_at(band, vctrl):
        return replace(filter_, varactor=loads.at(vctrl))

    points = channels.sweep(table, currents, filter_at, corner.vdd)
    emit(channels.report_lines(points))
    print(f"gain_centred = {channels.centred_gain(table, currents, filter_at, corner.vdd):.3f}")
    print(f"varactor_load_min_pf = {min(loads.at(point.vctrl) for point in points) * 1e12:.3f}")

    # the pump's charge about the loop's own static offset, and the oscillator's noise
    middle = channels.channel_point(table, currents, filter_at, corner.vdd, CHANNEL)
    icp, slopes, static = blockruns.pump_sweep(corner, middle.code, middle.vctrl)
    offsets = {point.channel: blockruns.loop_offset(static, point.channel) for point in points}
    print(f"model_offset_ps = {offsets[CHANNEL] * 1e12:.1f}")
    errors, rest = blockruns.pump_pattern(corner, middle.code, middle.vctrl, icp, offsets[CHANNEL])
    pump_psd = blockruns.pump_noise(corner, middle.code)
    estimate = blockruns.oscillator_noise(corner, middle.band, CHANNEL * cal.REF_HZ)

    # noise and lock time at every channel, the worst printed
    worst_noise, worst_lock = None, None
    for point in points:
        loop = channels.loop_at(filter_at(point.band, point.vctrl), point.icp, point.kvco, point.channel)
        offset = offsets[point.channel]
        sources = noise.Sources(
            charges=noise.extend_charges(errors, rest, point.channel, offset, cal.REF_HZ),
            l_1mhz_dbc=estimate.phase_noise_dbc, flicker_corner_hz=estimate.corner_hz,
            pump_psd=pump_psd, pump_duty=noise.conduction_duty(point.channel, offset,
                                                               pumpnoise.LOCK_ON_TIME, cal.REF_HZ),
            edge_rms_s=estimate.buffer_jitter)
        result = noise.noise_sum(loop, sources)
        if worst_noise is None or result.total_jitter > worst_noise[1].total_jitter:
            worst_noise = (point, result)
        # the CLOSE state releases the ladder from mid-level
        settle = loopmodel.lock_time(PACKAGE, loop, 0.0, corner.vdd / 2 - point.vctrl)
        if worst_lock is None or settle > worst_lock[1]:
            worst_lock = (point, settle)

    point, result = worst_noise
    emit(noise.report_lines(result))
    print(f"jitter_channel = {point.channel:.1f}")
    print(f"jitter_offset_ps = {offsets[point.channel] * 1e12:.1f}")
    noise.write_csv(corner.folder / "phase_noise.csv", result)
    print(f"lock_us = {worst_lock[1] * 1e6:.2f}")
    print(f"lock_channel = {worst_lock[0].channel:.1f}")

    # the static sweep gives the charge against phase error
    near = channels.channel_point(table, currents, filter_at, corner.vdd, spur.NEAR_INTEGER_CHANNEL)
    loop = channels.loop_at(filter_at(near.band, near.vctrl), near.icp, near.kvco, near.channel)
    tone = spur.fractional_spur(loop, static)
    print(f"frac_spur_dbc = {tone.dbc:.1f}")
    print(f"frac_spur_offset_khz = {tone.offset_hz / 1e3:.1f}")
    print(f"model_cpu_min = {pllbench.cpu_minutes():.2f}")


# loop bench

def loop_bench(run_time):
    corner = Corner.from_environment()
    bench = pllbench.PllBench(corner.header, corner.netlist, corner.folder, corner.vdd, CHANNEL, report)
    result = bench.calibrate()
    vctrl, kvco_fit = bench.lock_voltage(result.band)
    pllbench.print_calibration(result, kvco_fit, vctrl)

    # the model's loop from the calibration runs, one dc point and one .ac
    levels = [bench.frequency(result.band, level) for level in range(cal.LEVELS)]
    _, kvco = channels.lock_point(levels, corner.vdd, CHANNEL * cal.REF_HZ)
    icp = blockruns.pump_currents(corner, [result.code])[result.code]
    filter_ = blockruns.loop_filter(corner)
    loop = channels.loop_at(filter_, icp, kvco, CHANNEL)
    print(f"model_icp_ua = {icp * 1e6:.2f}")
    print(f"model_kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"model_bw_mhz = {loopmodel.crossover(loop) / 1e6:.3f}")
    print(f"model_pm_deg = {loopmodel.phase_margin(loop):.2f}")

    # the reference leads the divider's first steady edge by the preset error
    align = bench.closed_loop("align", result, vctrl, "0", ALIGN_RUN).vectors
    lead = PRESET_LEAD
    reference, first = loopdeck.aligned_reference(align["time"], align["v(fdiv)"], corner.vdd, lead,
                                                  REF_PERIOD, run_time + REF_PERIOD)

    # the oscillator's own start-up, with icp held at the preset, runs beside the loop
    with ThreadPoolExecutor(max_workers=1) as pool:
        hold = pool.submit(bench.held_oscillator, "startup", result, vctrl, run_time + REF_PERIOD)
        closed = bench.closed_loop("loop", result, vctrl, reference, run_time)
        held = hold.result()
    print(f"startup_cpu_min = {held.cpu_s / 60:.2f}")
    vectors = closed.vectors
    time = vectors["time"]
    stop = time[-1]
    print(f"cpu_min_per_us = {closed.cpu_s / 60 / (stop * 1e6):.2f}")
    if stop < run_time * 0.999:
        raise BenchError(f"the loop run stopped at {stop * 1e6:.3f} us")

    # the start-up edges, the same as in the alignment run, are left out
    oscillator = tank.crossings(time, vectors["v(xpll.tankp)"], vectors["v(xpll.tankn)"])
    period = lock.mean_period(oscillator[oscillator > stop - lock.RESIDUAL_WINDOW])
    judged = lock.judge_waveforms(time, vectors["v(vctrl)"], vectors["v(ref)"], vectors["v(fdiv)"],
                                  corner.vdd / 2, first, lead, REF_PERIOD, period, CHANNEL)
    power = lock.supply_power(time, corner.vdd, [vectors["i(vvdda)"], vectors["i(vvddd)"]],
                              stop - POWER_WINDOW, stop)
    vdum = lock.vdum_peak(time, vectors["v(xpll.vdum)"], vectors["v(xpll.icp)"])

    # the model from the same preset, with the sink through R3 and the oscillator's drift
    # after start from the hold run, and the pump's offset from this run's final mean
    vctrl_end = lock.window_mean(time, vectors["v(vctrl)"], stop - DROP_WINDOW, stop)
    drop = lock.window_mean(time, vectors["v(xpll.icp)"] - vectors["v(vctrl)"], stop - DROP_WINDOW, stop)
    hv = held.vectors
    start = startup.measure(hv["time"], hv["v(xpll.tankp)"], hv["v(xpll.tankn)"], hv["v(vctrl)"],
                            hv["i(vhold)"], judged.times, REF_PERIOD, loop.kvco)
    parts = {"sink": start.sink, "drift": start.drift,
             "offset": loopmodel.pump_offset(loop, judged.final_mean, start.final_sink)}
    preset = (judged.residual[0], vctrl - vctrl_end)
    model = loopmodel.model_residual(loop, judged.times, *preset, **parts)
    error = loopmodel.step_err_pct(loop, judged.times, judged.residual, *preset, **parts)

    emit(lock.report_lines(judged))
    print(f"step_err_pct = {error:.2f}")
    print(f"loop_sink_ua = {drop / loop.r3 * 1e6:.2f}")
    print(f"startup_sink_ua = {start.sink[0] * 1e6:.2f}")
    print(f"startup_final_sink_ua = {start.final_sink * 1e6:.2f}")
    print(f"startup_drift_peak_mhz = {start.drift[np.argmax(np.abs(start.drift))] / 1e6:.3f}")
    print(f"startup_final_mhz = {start.final_hz / 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vdum_mv = {vdum * 1e3:.1f}")
    moduli = np.asarray(judged.moduli)
    print(f"modulus_mean = {moduli.mean():.4f}")
    print(f"vctrl_end_v = {vctrl_end:.4f}")
    np.savetxt(corner.folder / "residual.txt",
               np.column_stack([judged.times, judged.residual, model, start.sink, start.drift]),
               header="time_s residual_s model_s startup_sink_a startup_drift_hz")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "loop"])
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6,
                        help="length of the closed-loop run, shorter only while designing")
    arguments = parser.parse_args()
    if arguments.bench == "model":
        model_bench()
    else:
        loop_bench(arguments.run_us * 1e-6)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockError, charge.ChargeError, loopmodel.ModelError, ngspice.SimulationError,
            cal.CalibrationError, lock.MeasureError) as error:
        sys.exit(f"{sys.argv[1] if len(sys.argv) > 1 else 'pll'} bench: {error}")
