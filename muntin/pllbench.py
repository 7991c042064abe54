"""The whole transistor loop under signoff: calibration counts, lock voltage and closed-loop decks."""

import os
import resource
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np

from muntin import calibration as cal
from muntin import loopdeck, ngspice, tank
from muntin.loopdeck import Deck

ROOT = Path(__file__).resolve().parents[1]

REF_PERIOD = 1 / cal.REF_HZ
# a closed-loop run starts with fdiv this far behind the reference, whose two bench
# inverters delay it by another 0.1 ns
PHASE_LEAD = 1e-9
PRESET_LEAD = PHASE_LEAD + 0.1e-9
COUNT_RUN = 16e-9
COUNT_SETTLE = 8e-9
MIN_SWING = 0.4
PORT_NODES = ("vctrl", "outp", "outn", "fdiv")
# the operating point of the whole deck fails at -40 C but converges from a warmer one
WARM_TEMPERATURE = 0
LOOP_SAVES = [
    "v(ref)", "v(fdiv)", "v(vctrl)", "v(xpll.icp)", "v(xpll.vdum)",
    "i(vvdda)", "i(vvddd)", "v(xpll.tankp)", "v(xpll.tankn)",
]
HOLD_SAVES = ["v(xpll.tankp)", "v(xpll.tankn)", "v(vctrl)", "i(vhold)"]


class BenchError(Exception):
    pass


def environment():
    """Header, netlist, run folder and supply that signoff hands a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from missing


class PllBench:
    def __init__(self, header, netlist, folder, vdd, channel, report):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.vdd = vdd
        self.channel = channel
        self.report = report
        self.frequencies = {}
        self.nodeset = None
        self.hints = loopdeck.HINTS

    def deck(self, name, levels, body, tran=None, saves=()):
        return Deck(name, self.header, self.netlist, self.vdd, levels, body, tran,
                    saves=list(saves), nodeset=self.nodeset)

    def solve(self, deck):
        """Run a deck; an operating point that fails every hint is started from a warm one.

        Where that fails too, the operating point comes from ngspice's
        transient from zero, which later decks then try first.
        """
        try:
            return loopdeck.solve(deck, self.folder, ngspice.run, self.report, self.hints)
        except ngspice.OperatingPointError:
            if deck.temperature is not None:
                raise
        self.report(f"{deck.name}: operating point failed, starting it from {WARM_TEMPERATURE} C")
        warm = replace(deck, name=f"{deck.name}_warm", tran=None, temperature=WARM_TEMPERATURE)
        try:
            loopdeck.solve(warm, self.folder, ngspice.run, self.report)
            self.keep_nodes(warm.name)
            self.hints = (loopdeck.NODESET,) + tuple(h for h in loopdeck.HINTS if h != loopdeck.NODESET)
            deck.nodeset = self.nodeset
            return loopdeck.solve(deck, self.folder, ngspice.run, self.report, self.hints)
        except ngspice.OperatingPointError:
            self.report(f"{deck.name}: the warm start failed too, taking the operating point from a transient")
        run = loopdeck.solve(deck, self.folder, ngspice.run, self.report, (loopdeck.TRANSIENT_OP,))
        self.hints = (loopdeck.TRANSIENT_OP,) + self.hints
        return run

    def keep_nodes(self, name):
        """A written operating point as the nodeset of later decks."""
        written = (self.folder / f"{name}.ic").read_text().splitlines()
        # block nodes and the undriven ports only; KLU takes no nodeset on a node
        # inside a kit device's model
        ports = tuple(f".ic v({node})" for node in PORT_NODES)
        keep = [line.replace(".ic ", ".nodeset ", 1) for line in written
                if (line.startswith(".ic v(xpll.") and "xvco_core.x" not in line)
                or line.startswith(ports)]
        if len(keep) < 100:
            raise BenchError(f"the operating point {name} gave too few nodes")
        self.nodeset = self.folder / "nodeset.inc"
        self.nodeset.write_text("\n".join(keep) + "\n")

    def reference_point(self, band):
        """Operating point of the calibration state, kept as a nodeset for later decks."""
        levels = loopdeck.controls(band, level=cal.MID_LEVEL)
        self.solve(self.deck("operating_point", levels, loopdeck.held_divider()))
        self.keep_nodes("operating_point")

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

    def calibrate(self):
        self.reference_point(2**cal.BANK_BITS // 2)
        return cal.calibrate(self.count, self.channel)

    def level_voltages(self):
        return np.array([self.vdd * (2 + level) / 8 for level in range(cal.LEVELS)])

    def lock_voltage(self, band):
        """Control voltage for the channel, from a line through the five level frequencies."""
        levels = self.level_voltages()
        frequencies = np.array([self.frequency(band, level) for level in range(cal.LEVELS)])
        slope, offset = np.polyfit(levels, frequencies, 1)
        voltage = (self.channel * cal.REF_HZ - offset) / slope
        if not levels[0] <= voltage <= levels[-1]:
            raise BenchError(f"lock voltage {voltage:.3f} V lies outside the ladder's range")
        return voltage, slope

    def modulator(self):
        integer = int(self.channel)
        fraction = round((self.channel - integer) * 2**24)
        folder = self.folder / "cosim"
        subprocess.run(["sh", str(ROOT / "scripts/build_cosim.sh"), str(folder), str(integer), str(fraction)],
                       check=True, stdout=subprocess.DEVNULL)
        vvp = folder / "mash_cosim.vvp"
        if not vvp.is_file():
            raise BenchError(f"{vvp} was not built")
        return loopdeck.modulator_lines(vvp)

    def closed_loop(self, name, result, vctrl, reference, tran, saves=LOOP_SAVES):
        levels = loopdeck.controls(result.band, code=result.code, pump=True)
        body = loopdeck.reference_lines(reference) + self.modulator() + loopdeck.preset_lines(vctrl)
        return self.solve(self.deck(name, levels, body, tran, saves))

    def held_oscillator(self, name, result, vctrl, tran):
        """The closed loop's deck from the same preset with the pump off and the filter's main node held.

        An ideal source holds icp at the preset, with R3 and the varactors
        between it and vctrl as in the loop, so the run records what the
        oscillator does by itself after start: the current it draws through
        R3 and the drift of its frequency while its bias nodes settle.
        """
        levels = loopdeck.controls(result.band, code=result.code, pump=False)
        body = loopdeck.held_divider(round(self.channel)) + loopdeck.hold_lines(vctrl)
        return self.solve(self.deck(name, levels, body, tran, HOLD_SAVES))


def cpu_minutes():
    """CPU time of this bench so far, its simulations included."""
    return sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)) / 60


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
