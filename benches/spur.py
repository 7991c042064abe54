"""Reference spur: phase detector, pump, DAC, op-amp and filter at lock, from the ripple on vctrl."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import calibration as cal  # noqa: E402
from muntin import lock, loopdeck, ngspice, phasedomain, pllbench, ripple  # noqa: E402
from muntin.pllbench import BenchError  # noqa: E402

CHANNEL = 23.6
REF_PERIOD = 10e-9
FIRST_EDGE = 5e-9
RISE = 40e-12
DIVIDER_MODULUS = 23
DIVIDER_RUN = 40e-9
# the preset settles through R1.C2 and R3.C3 in about 13 ns, so 15 cycles go first
WINDOW_START = 150e-9
WINDOW_CYCLES = 10
RUN_TIME = 260e-9
SAVES = ["v(ref)", "v(fdiv)", "v(vctrl)", "v(xpll.icp)", "v(xpll.c1top)"]


def report(message):
    print(message, file=sys.stderr)


def main():
    bench = pllbench.PllBench(*pllbench.environment(), CHANNEL, report)
    result = bench.calibrate()
    vctrl, kvco = bench.lock_voltage(result.band)
    pllbench.print_calibration(result, kvco, vctrl)

    # fdiv pulses as wide as the transistor divider's
    _, width, period = phasedomain.divider_run(bench, result.band, DIVIDER_MODULUS, DIVIDER_RUN)
    print(f"fdiv_width_ns = {width * period * 1e9:.3f}")

    # the loop's blocks without the oscillator and divider; ref and fdiv come in phase
    # through equal drivers, which is lock for a loop whose pump has no offset
    top = bench.folder / "pll_pump_top.spice"
    top.write_text(phasedomain.reduced_top((ROOT / "spice/pll_analog.spice").read_text()))
    reference = f"pulse(0 {bench.vdd} {FIRST_EDGE} {RISE} {RISE} {REF_PERIOD / 2 - RISE} {REF_PERIOD})"
    feedback = f"pulse(0 {bench.vdd} {FIRST_EDGE} {RISE} {RISE} {width * period - RISE} {REF_PERIOD})"
    preset = [line for line in loopdeck.preset_lines(vctrl) if line != loopdeck.KICK]
    body = loopdeck.reference_lines(reference) + loopdeck.clock_lines("fdiv", feedback) + preset
    levels = loopdeck.controls(result.band, code=result.code, pump=True)
    deck = loopdeck.Deck("pump", bench.header, bench.netlist, bench.vdd, levels, body, RUN_TIME,
                         saves=SAVES, top=top)
    run = bench.solve(deck)
    vectors = run.vectors
    time = vectors["time"]
    if time[-1] < RUN_TIME * 0.999:
        raise BenchError(f"the pump run stopped at {time[-1] * 1e9:.2f} ns")

    amplitude = ripple.tone(time, vectors["v(vctrl)"], 1 / REF_PERIOD, WINDOW_START, WINDOW_CYCLES)
    stop = WINDOW_START + WINDOW_CYCLES * REF_PERIOD
    drift = (lock.window_mean(time, vectors["v(xpll.c1top)"], stop - REF_PERIOD, stop)
             - lock.window_mean(time, vectors["v(xpll.c1top)"], WINDOW_START, WINDOW_START + REF_PERIOD))
    print(f"ripple_uv = {amplitude * 1e6:.2f}")
    print(f"c1_drift_mv_per_us = {drift * 1e3 / (stop - WINDOW_START - REF_PERIOD) * 1e-6:.3f}")
    print(f"cpu_min_pump = {run.cpu_s / 60:.2f}")
    print(f"cpu_min = {pllbench.cpu_minutes():.2f}")
    print(f"spur_dbc = {ripple.spur_dbc(kvco, amplitude, 1 / REF_PERIOD):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, cal.CalibrationError, lock.MeasureError,
            phasedomain.ModelError) as error:
        sys.exit(f"pump bench: {error}")
