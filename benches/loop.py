"""Whole transistor loop at the typical corner: calibration, then lock at a fractional channel."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muntin import calibration as cal  # noqa: E402
from muntin import lock  # noqa: E402
from muntin.rawfile import RawFileError, read_raw  # noqa: E402

CHANNEL = 23.6
REF_PERIOD = 10e-9
PHASE_LEAD = 1e-9
# at most 2.5 us; 2.3 us keeps the run inside its 90 minutes at the measured 32 CPU minutes per us
RUN_TIME = 2.3e-6
STEP = 8e-12
COUNT_RUN = 16e-9
COUNT_SETTLE = 8e-9
ALIGN_RUN = 30e-9
MIN_SWING = 0.4
DRIVER_DELAY = 0.1e-9
# plain, initial iteration skipped, plain again, nodeset from the calibration state
HINTS = (0, 2, 0, 2, 1)
# an initial condition across the tank drives the coil's dc path and stalls the
# operating point, so the oscillator is started through the output stage instead
KICK = "ikick 0 outp pulse(0 2m 0 20p 20p 100p 1)"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

# pins of pll_analog driven as static logic levels
CONTROL_PINS = (
    ["b0", "b1", "b2", "b3", "c0", "c1", "c2", "c3", "c4"]
    + ["sel0", "sel1", "sel2", "sel3", "sel4", "force", "ladder_en", "pump_en", "en"]
)


class BenchError(Exception):
    pass


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


class Bench:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.workdir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set; run through signoff") from missing
        (self.workdir / ".spiceinit").write_text(SPICEINIT)
        self.frequencies = {}
        self.nodeset = None

    def deck(self, name, controls, body, tran, saves, hint=0):
        lines = [
            f"muntin-loop {name}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT}/spice/mmd.spice",
            f".include {ROOT}/spice/pll_analog.spice",
            ".option method=trap bypass=1 klu" + (" noopiter" if hint == 2 else ""),
            "",
            "* without this hint the operating point can land with the bias half on",
            f".include {self.nodeset}" if hint and self.nodeset else ".nodeset v(xpll.nbias)=0.7 v(xpll.pbias)=0.63",
            "",
            "* supplies, the bench drivers on their own",
            "vvdda vdda 0 {vdd}",
            "vvddd vddd 0 {vdd}",
            "vvbench vbench 0 {vdd}",
            "",
            "* bench driver, kit transistors",
            ".subckt bench_inv a y vdd vss",
            "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6",
            "xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6",
            ".ends bench_inv",
            "",
            "* static control levels through a source resistance",
        ]
        for pin in CONTROL_PINS:
            level = self.vdd if controls.get(pin, 0) else 0.0
            lines.append(f"v{pin} {pin}_s 0 {level}")
            lines.append(f"r{pin} {pin}_s {pin} 1k")
        lines += body
        lines += [
            "",
            "xpll ref fdiv p0 p1 p2 p3 b0 b1 b2 b3 c0 c1 c2 c3 c4",
            "+ sel0 sel1 sel2 sel3 sel4 force ladder_en pump_en en outp outn vctrl",
            "+ vdda 0 vddd 0 pll_analog",
            "cloadp outp 0 200f",
            "cloadn outn 0 200f",
            "",
        ]
        if tran is None:
            lines += [".control", "op", f"wrnodev {name}.ic", ".endc", ".end"]
        else:
            lines += [
                ".save " + " ".join(saves),
                f".tran {STEP} {tran} 0 {STEP}",
                ".control",
                "set filetype=binary",
                "run",
                f"write {name}.raw " + " ".join(saves),
                ".endc",
                ".end",
            ]
        path = self.workdir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run(self, name, controls, body, tran, saves):
        """Simulate a deck, retrying with operating-point hints where the first attempt fails.

        Newton steps far from the solution overflow the kit varactor's charge expression,
        so an operating point can fail in one configuration and converge in the next.
        """
        failures = []
        for hint in HINTS:
            path = self.deck(name, controls, body, tran, saves, hint)
            try:
                return self.simulate(path, raw=tran is not None)
            except BenchError as error:
                failures.append(f"hint {hint}: {error}")
                detail = " | ".join(str(error).splitlines()).replace("=", ":")
                print(f"{name} tried again after hint {hint}: {detail}", file=sys.stderr)
        raise BenchError("\n".join(failures))

    def simulate(self, path, raw=True):
        log = path.with_suffix(".log")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.workdir,
                                       stdout=handle, stderr=subprocess.STDOUT)
            # a failed operating point shows in the first lines of the log, long before a
            # long transient ends, so the run is stopped there and tried again
            while process.poll() is None:
                try:
                    process.wait(timeout=5)
                except subprocess.TimeoutExpired:
                    if "stepping failed" in log.read_text(errors="replace"):
                        process.kill()
                        process.wait()
            status = process.returncode
        text = log.read_text(errors="replace")
        # a failed dynamic gmin stepping falls back to true gmin stepping, which can
        # report success on a state far from any solution
        if "stepping failed" in text:
            raise BenchError(f"{path.name}: the operating point did not converge")
        # model functions report out-of-range arguments during Newton steps and recover
        errors = [
            line for line in text.splitlines()
            if ("Error" in line and "out of range for" not in line)
            or "aborted" in line or "Timestep too small" in line
        ]
        if status != 0 or errors:
            tail = "\n".join((errors or text.splitlines())[-15:])
            raise BenchError(f"ngspice failed on {path.name}:\n{tail}")
        if not raw:
            return None
        try:
            return read_raw(path.with_suffix(".raw"))
        except RawFileError as error:
            raise BenchError(str(error)) from error

    def reference_point(self, band):
        """Operating point of the calibration state, kept as a nodeset for every later deck."""
        controls = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
        controls.update({f"sel{cal.MID_LEVEL}": 1, "force": 1, "ladder_en": 1, "en": 1})
        body = ["vp p15 0 {vdd}"] + [f"rp{index} p15 p{index} 1k" for index in range(4)] + ["vref ref 0 0"]
        self.run("operating_point", controls, body, None, [])
        written = (self.workdir / "operating_point.ic").read_text().splitlines()
        # only the block nodes; the kit varactor's internal charge node has no matrix entry for KLU
        keep = [line.replace(".ic ", ".nodeset ", 1) for line in written
                if line.startswith(".ic v(xpll.") and "xvco_core.x" not in line]
        if len(keep) < 100:
            raise BenchError("the reference operating point gave too few nodes")
        self.nodeset = self.workdir / "nodeset.inc"
        self.nodeset.write_text("\n".join(keep) + "\n")

    def oscillator_edges(self, vectors):
        differential = vectors["v(xpll.tankp)"] - vectors["v(xpll.tankn)"]
        return lock.rising_edges(vectors["time"], differential, 0.0)

    def frequency(self, band, level):
        """Oscillator frequency with the ladder forcing a level and the pump off."""
        key = (band, level)
        if key in self.frequencies:
            return self.frequencies[key]
        controls = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
        controls.update({f"sel{level}": 1, "force": 1, "ladder_en": 1, "pump_en": 0, "en": 1})
        body = [
            "",
            "* divider held at 31, reference held low",
            "vp p15 0 {vdd}",
            "rp0 p15 p0 1k",
            "rp1 p15 p1 1k",
            "rp2 p15 p2 1k",
            "rp3 p15 p3 1k",
            "vref ref 0 0",
            KICK,
        ]
        vectors = self.run(f"count_b{band:02d}_l{level}", controls, body, COUNT_RUN,
                           ["v(xpll.tankp)", "v(xpll.tankn)"])
        late = vectors["time"] > COUNT_SETTLE
        swing = np.ptp((vectors["v(xpll.tankp)"] - vectors["v(xpll.tankn)"])[late])
        edges = self.oscillator_edges(vectors)
        edges = edges[edges > COUNT_SETTLE]
        if swing < MIN_SWING or edges.size < 10:
            raise BenchError(f"band {band} level {level}: the oscillator did not run ({swing:.3f} V)")
        value = (edges.size - 1) / (edges[-1] - edges[0])
        self.frequencies[key] = value
        return value

    def count(self, band, level, cycles):
        return cal.count_of(self.frequency(band, level), cycles)


def lock_voltage(bench, band):
    """Control voltage for the channel, from a line through the five level frequencies."""
    levels = np.array([bench.vdd * (2 + level) / 8 for level in range(cal.LEVELS)])
    frequencies = np.array([bench.frequency(band, level) for level in range(cal.LEVELS)])
    slope, offset = np.polyfit(levels, frequencies, 1)
    voltage = (CHANNEL * cal.REF_HZ - offset) / slope
    if not levels[0] <= voltage <= levels[-1]:
        raise BenchError(f"lock voltage {voltage:.3f} V lies outside the ladder's range")
    return voltage, slope


def loop_body(bench, band, code, voltage, reference):
    controls = {f"b{index}": bit for index, bit in enumerate(bits(band, 4))}
    controls.update({f"c{index}": bit for index, bit in enumerate(bits(code, 5))})
    controls.update({"pump_en": 1, "en": 1})
    body = ["", "* reference through a real edge and two inverters"]
    body += [
        f"vref_s ref_s 0 {reference}",
        "rref_s ref_s ref_a 50",
        "xref1 ref_a ref_b vbench 0 bench_inv",
        "xref2 ref_b ref vbench 0 bench_inv",
    ]
    body += modulator_lines(bench)
    # the phase detector's flip-flops are bistable at DC; start them idle, not with DN held
    body += [f".ic v(vctrl)={voltage:.4f} v(xpll.c1top)={voltage:.4f} v(xpll.icp)={voltage:.4f}",
             ".ic v(xpll.xpfd.br)={vdd} v(xpll.xpfd.bf)={vdd}", KICK]
    return controls, body


def modulator_lines(bench):
    """MASH 1-1-1 in Icarus, clocked by fdiv, driving p[3:0] through kit inverters."""
    integer = int(CHANNEL)
    fraction = round((CHANNEL - integer) * 2**24)
    outdir = bench.workdir / "cosim"
    subprocess.run(["sh", str(ROOT / "scripts/build_cosim.sh"), str(outdir), str(integer), str(fraction)],
                   check=True, stdout=subprocess.DEVNULL)
    vvp = outdir / "mash_cosim.vvp"
    if not vvp.is_file():
        raise BenchError(f"{vvp} was not built")
    lines = [
        "",
        "* modulator, rtl in icarus",
        "afdiv [fdiv] [fdiv_d] mash_adc",
        ".model mash_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        "amash [fdiv_d] [p3_d p2_d p1_d p0_d] mash",
        f'.model mash d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=20p',
        "ap [p3_d p2_d p1_d p0_d] [p3_l p2_l p1_l p0_l] p_dac",
        ".model p_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p",
    ]
    for index in range(4):
        lines.append(f"xp{index}a p{index}_l p{index}_b vbench 0 bench_inv")
        lines.append(f"xp{index}b p{index}_b p{index} vbench 0 bench_inv")
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6,
                        help="length of the closed-loop run, shorter only while designing")
    run_time = parser.parse_args().run_us * 1e-6

    bench = Bench()
    bench.reference_point(2**cal.BANK_BITS // 2)
    result = cal.calibrate(bench.count, CHANNEL)
    print(f"band = {result.band}")
    print(f"pump_code = {result.code}")
    print(f"cal_slope = {result.slope:.2f}")
    for band, value in sorted(result.bank_counts.items()):
        print(f"bank_count_b{band:02d} = {value}")
    for level, value in enumerate(result.counts):
        print(f"level_count_{level} = {value}")
    voltage, gain = lock_voltage(bench, result.band)
    print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    print(f"vctrl_start_v = {voltage:.4f}")

    # find the divider's first edge, then lead it by the preset phase error
    saves = ["v(ref)", "v(fdiv)", "v(vctrl)", "i(vvdda)", "i(vvddd)", "v(xpll.tankp)", "v(xpll.tankn)"]
    controls, body = loop_body(bench, result.band, result.code, voltage, "0")
    align = bench.run("align", controls, body, ALIGN_RUN, saves)
    edges = lock.rising_edges(align["time"], align["v(fdiv)"], bench.vdd / 2)
    if edges.size < 2:
        raise BenchError("the divider gave fewer than two edges in the alignment run")
    delay = edges[0] - PHASE_LEAD - DRIVER_DELAY
    reference = f"pulse(0 {{vdd}} {delay:.4e} 40p 40p {REF_PERIOD / 2 - 40e-12:.4e} {REF_PERIOD:.4e})"

    controls, body = loop_body(bench, result.band, result.code, voltage, reference)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = bench.run("loop", controls, body, run_time, saves)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    time = run["time"]
    level = bench.vdd / 2
    reference_edges = lock.rising_edges(time, run["v(ref)"], level)
    feedback_edges = lock.rising_edges(time, run["v(fdiv)"], level)
    vctrl = run["v(vctrl)"]
    stop = time[-1]
    if stop < run_time * 0.999:
        raise BenchError(f"the loop run stopped at {stop * 1e6:.3f} us")

    locked = lock.lock_test(time, vctrl, reference_edges, feedback_edges, REF_PERIOD, stop)
    settled = lock.settle_time(time, vctrl, reference_edges, feedback_edges, REF_PERIOD)
    power = lock.supply_power(time, bench.vdd, [run["i(vvdda)"], run["i(vvddd)"]],
                              stop - lock.LOCK_WINDOW, stop)
    used = lock.moduli(bench.oscillator_edges(run), feedback_edges)[1:]
    window = reference_edges[reference_edges > stop - lock.LOCK_WINDOW + REF_PERIOD]
    errors = lock.pair_edges(window[:-1], feedback_edges, REF_PERIOD)

    print(f"locked = {int(locked)}")
    if settled is not None:
        print(f"settle_us = {settled * 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"moduli = {len(set(used.tolist()))}")
    print(f"modulus_mean = {used.mean():.4f}")
    print(f"modulus_min = {used.min()}")
    print(f"modulus_max = {used.max()}")
    if errors is not None:
        print(f"phase_offset_ps = {errors.mean() * 1e12:.1f}")
        print(f"phase_spread_ps = {(errors.max() - errors.min()) * 1e12:.1f}")
    print(f"vctrl_end_v = {lock.window_mean(time, vctrl, stop - 0.4e-6, stop):.4f}")
    print(f"cpu_min_per_us = {cpu / 60 / (run_time * 1e6):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cal.CalibrationError, lock.MeasureError) as error:
        sys.exit(f"loop bench: {error}")
