"""Reference spur: the pump at each sample's own lock, in the modulator's busiest pattern, with vctrl loaded as the running tank loads it."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import calibration as cal  # noqa: E402
from muntin import charge, lock, lockpoint, ngspice, pllbench, pumpbench, ripple  # noqa: E402
from muntin.pllbench import BenchError  # noqa: E402
from muntin.pumpbench import PumpBenchError  # noqa: E402
from muntin.spur import ModelError  # noqa: E402

CHANNEL = 23.6


def report(message):
    print(message, file=sys.stderr)


def main():
    analog = (ROOT / "spice/pll_analog.spice").read_text()
    bench = pllbench.PllBench(*pllbench.environment(), CHANNEL, report, analog=analog)
    result = bench.calibrate()
    vctrl, kvco = bench.lock_voltage(result.band)
    pllbench.print_calibration(bench, result, kvco, vctrl)

    # running tank's load on vctrl
    top = bench.folder / "pll_load_top.spice"
    top.write_text(pumpbench.load_top(analog))
    run = bench.solve(pumpbench.load_deck(bench, top, result.band, result.code, vctrl))
    tank = pumpbench.measure_load(run.vectors)
    load = pumpbench.tank_load_lines(tank.load.capacitance, tank.plate)
    print(f"tank_load_pf = {tank.load.capacitance * 1e12:.3f}")
    print(f"cpu_min_load = {run.cpu_s / 60:.2f}")

    # fdiv is the first divider cell's output retimed by the tank, so it is high for one
    # tank period; the divider itself would cost ten times the load run
    width = tank.period
    print(f"fdiv_width_ns = {width * 1e9:.3f}")

    # static sweep for the first guess of the lock
    top = bench.folder / "pll_pump_top.spice"
    top.write_text(pumpbench.pump_top(analog))
    reference, feedback, measured = pumpbench.sweep_edges()
    run = bench.solve(pumpbench.pump_deck(bench, "sweep", top, result.band, result.code, vctrl,
                                          reference, feedback, width, load))
    sweep = pumpbench.measure_sweep(pumpbench.vectors_of(run), bench.vdd, measured)
    print(f"charge_at_zero_fc = {sweep.table(0.0) * 1e15:.2f}")
    print(f"cpu_min_sweep = {run.cpu_s / 60:.2f}")

    pattern = pumpbench.pattern(CHANNEL)
    offset = lockpoint.pattern_offset(sweep.table, pattern.window)
    slope = pumpbench.lock_slope(sweep.table, offset, pattern.window)
    source = offset - sweep.skew

    # the pattern about that offset, run again from its own mean charge if that is off
    for attempt in range(2):
        reference, feedback = pumpbench.pattern_edges(pattern.phase, source)
        run = bench.solve(pumpbench.pump_deck(bench, f"pattern{attempt}", top, result.band, result.code, vctrl,
                                              reference, feedback, width, load))
        found = pumpbench.measure_pattern(pumpbench.vectors_of(run), bench.vdd, reference, pattern.phase, slope)
        print(f"cpu_min_pattern = {run.cpu_s / 60:.2f}")
        if abs(found.error) <= pumpbench.LOCK_TOLERANCE:
            break
        report(f"pattern {attempt}: {found.error * 1e12:.1f} ps from its lock, moving fdiv")
        source -= found.error
    if abs(found.error) > 4 * pumpbench.LOCK_TOLERANCE:
        raise BenchError(f"the pattern ran {found.error * 1e12:.1f} ps from its lock")

    print(f"lock_offset_ps = {found.offset * 1e12:.1f}")
    print(f"pattern_charge_fc = {found.mean_charge * 1e15:.2f}")
    print(f"lock_error_ps = {found.error * 1e12:.2f}")
    print(f"ripple_uv = {found.amplitude * 1e6:.2f}")
    print(f"cpu_min = {pllbench.cpu_minutes():.2f}")
    print(f"spur_dbc = {ripple.spur_dbc(kvco, found.amplitude, 1 / pumpbench.REF_PERIOD):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, PumpBenchError, ngspice.SimulationError, cal.CalibrationError, lock.MeasureError,
            charge.ChargeError, lockpoint.LockPointError, ModelError) as error:
        sys.exit(f"pump bench: {error}")
