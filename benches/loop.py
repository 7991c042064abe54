"""Whole transistor loop: calibration on transistor counts, then lock at a fractional channel."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import calibration as cal  # noqa: E402
from muntin import lock, loopdeck, ngspice, tank  # noqa: E402
from muntin.loopdeck import Deck  # noqa: E402

CHANNEL = 23.6
REF_PERIOD = 10e-9
PHASE_LEAD = 1e-9
DRIVER_DELAY = 0.1e-9
# settling to 50 ps takes about 1.4 us in the linear loop, and the lock test needs 0.5 us after it
RUN_TIME = 2.3e-6
COUNT_RUN = 16e-9
COUNT_SETTLE = 8e-9
ALIGN_RUN = 30e-9
MIN_SWING = 0.4
POWER_WINDOW = 0.8e-6
LOOP_SAVES = [
    "v(ref)", "v(fdiv)", "v(vctrl)", "v(xpll.icp)", "v(xpll.vdum)",
    "i(vvdda)", "i(vvddd)", "v(xpll.tankp)", "v(xpll.tankn)",
]


class BenchError(Exception):
    pass


def report(message):
    print(message, file=sys.stderr)


class Bench:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run through signoff") from missing
        self.frequencies = {}
        self.nodeset = None

    def deck(self, name, levels, body, tran=None, saves=()):
        return Deck(name, self.header, self.netlist, self.vdd, levels, body, tran,
                    saves=list(saves), nodeset=self.nodeset)

    def solve(self, deck):
        return loopdeck.solve(deck, self.folder, ngspice.run, report)

    def reference_point(self, band):
        """Operating point of the calibration state, kept as a nodeset for later decks."""
        levels = loopdeck.controls(band, level=cal.MID_LEVEL)
        self.solve(self.deck("operating_point", levels, loopdeck.held_divider()))
        written = (self.folder / "operating_point.ic").read_text().splitlines()
        # block nodes only; KLU takes no nodeset on a node inside a kit device's model
        keep = [line.replace(".ic ", ".nodeset ", 1) for line in written
                if line.startswith(".ic v(xpll.") and "xvco_core.x" not in line]
        if len(keep) < 100:
            raise BenchError("the reference operating point gave too few nodes")
        self.nodeset = self.folder / "nodeset.inc"
        self.nodeset.write_text("\n".join(keep) + "\n")

    def frequency(self, band, level):
        """Oscillator frequency with the ladder forcing a level and the pump off."""
        if (band, level) not in self.frequencies:
            body = loopdeck.held_divider() + [loopdeck.KICK]
            deck = self.deck(f"count_b{band:02d}_l{level}", loopdeck.controls(band, level=level),
                             body, COUNT_RUN, ["v(xpll.tankp)", "v(xpll.tankn)"])
            vectors = self.solve(deck).vectors
            self.frequencies[band, level] = tank.frequency(
                vectors["time"], vectors["v(xpll.tankp)"], vectors["v(xpll.tankn)"],
                COUNT_SETTLE, MIN_SWING)
        return self.frequencies[band, level]

    def count(self, band, level, cycles):
        return cal.count_of(self.frequency(band, level), cycles)

    def lock_voltage(self, band):
        """Control voltage for the channel, from a line through the five level frequencies."""
        levels = np.array([self.vdd * (2 + level) / 8 for level in range(cal.LEVELS)])
        frequencies = np.array([self.frequency(band, level) for level in range(cal.LEVELS)])
        slope, offset = np.polyfit(levels, frequencies, 1)
        voltage = (CHANNEL * cal.REF_HZ - offset) / slope
        if not levels[0] <= voltage <= levels[-1]:
            raise BenchError(f"lock voltage {voltage:.3f} V lies outside the ladder's range")
        return voltage, slope

    def modulator(self):
        integer = int(CHANNEL)
        fraction = round((CHANNEL - integer) * 2**24)
        folder = self.folder / "cosim"
        subprocess.run(["sh", str(ROOT / "scripts/build_cosim.sh"), str(folder), str(integer), str(fraction)],
                       check=True, stdout=subprocess.DEVNULL)
        vvp = folder / "mash_cosim.vvp"
        if not vvp.is_file():
            raise BenchError(f"{vvp} was not built")
        return loopdeck.modulator_lines(vvp)

    def closed_loop(self, name, result, vctrl, reference, tran):
        levels = loopdeck.controls(result.band, code=result.code, pump=True)
        body = loopdeck.reference_lines(reference) + self.modulator() + loopdeck.preset_lines(vctrl)
        return self.solve(self.deck(name, levels, body, tran, LOOP_SAVES))


def print_calibration(result, kvco, vctrl):
    print(f"band = {result.band}")
    print(f"pump_code = {result.code}")
    print(f"cal_slope = {result.slope:.2f}")
    for band, value in sorted(result.bank_counts.items()):
        print(f"bank_count_b{band:02d} = {value}")
    for level, value in enumerate(result.counts):
        print(f"level_count_{level} = {value}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"vctrl_start_v = {vctrl:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6,
                        help="length of the closed-loop run, shorter only while designing")
    run_time = parser.parse_args().run_us * 1e-6

    bench = Bench()
    bench.reference_point(2**cal.BANK_BITS // 2)
    result = cal.calibrate(bench.count, CHANNEL)
    vctrl, kvco = bench.lock_voltage(result.band)
    print_calibration(result, kvco, vctrl)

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
