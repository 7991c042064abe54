"""Oscillator and divider as one phase-domain model, fitted to the transistor oscillator at a corner."""

import re
import subprocess
from pathlib import Path

import numpy as np

from muntin import loopdeck
from muntin.calibration import MID_LEVEL
from muntin.lock import MeasureError, rising_edges, window_mean
from muntin.mash import fraction_word, wrapper_parameters

ROOT = Path(__file__).resolve().parents[1]

# cells of pll_analog that the model replaces
REPLACED = ("vco_core", "vco_bank", "coil", "cml_buf", "div_buf", "mmd")
THRESHOLD_BITS = 14
FIRST_THRESHOLD = 23
# the divider's output rises over an eighth of an oscillator cycle
RAMP_CYCLES = 0.125
PHASE_FARADS = 1e-12
# a path to ground for the operating point; it loses 1e-5 cycles over a 2.3 us run
PHASE_LEAK = "1e15"
LOAD_WINDOW = 10e-9
STEP_RESOLUTION = 1e-3
# The co-simulation's outputs land this long after its own events, which must be no less
# than the time-step limit. d_cosim otherwise shortens a step that passed the threshold's
# delayed update, and Icarus cannot step back when the shortened step is then refused
# (time reversal in the shim).
COSIM_DELAY = 60e-12


class ModelError(Exception):
    pass


def reduced_top(text):
    """pll_analog without the oscillator and divider, and without the wire loads of nets only they used."""
    kept, dropped = [], set()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        following = index + 1 < len(lines) and lines[index + 1].startswith("+")
        if words and words[0].lower().startswith("x") and not following and words[-1] in REPLACED:
            dropped.update(words[1:-1])
            continue
        kept.append(line)
    found = {word for line in lines for word in line.split() if word in REPLACED}
    if found != set(REPLACED):
        raise ModelError(f"the top netlist lacks {sorted(set(REPLACED) - found)}")

    def nets(line):
        return set(line.split("$")[0].split()[1:])

    # nets that only the replaced cells and their wire loads used
    header = [line for line in lines[:3] if line.startswith((".subckt", "+"))]
    devices = [line for line in kept if line[:1].lower() in "xrmv"]
    inner = dropped - set().union(*(nets(line) for line in header + devices))
    result = [line for line in kept if not (line.lower().startswith("c") and nets(line) & inner)]
    return "\n".join(result) + "\n"


def tuning(voltages, frequencies):
    """Checked tuning points of the calibrated band, voltages rising."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size < 2 or voltages.shape != frequencies.shape:
        raise ModelError("the tuning needs two or more voltage and frequency pairs")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ModelError("the tuning holds values that are not finite")
    if np.any(np.diff(voltages) <= 0):
        raise ModelError("the tuning voltages must rise")
    if np.any(np.diff(frequencies) <= 0) or np.any(frequencies <= 0):
        raise ModelError("the tuning frequencies must be positive and rise with the voltage")
    return voltages, frequencies


def frequency(voltages, frequencies, vctrl):
    """The model's frequency: straight between points, the end slopes carried on beyond them."""
    voltages, frequencies = tuning(voltages, frequencies)
    vctrl = np.asarray(vctrl, dtype=float)
    inside = np.interp(vctrl, voltages, frequencies)
    low = frequencies[0] + (vctrl - voltages[0]) * (frequencies[1] - frequencies[0]) / (voltages[1] - voltages[0])
    high = frequencies[-1] + (vctrl - voltages[-1]) * (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
    return np.where(vctrl < voltages[0], low, np.where(vctrl > voltages[-1], high, inside))


def _pwl(voltages, frequencies):
    """ngspice's pwl holds the end values, so two outer points carry the end slopes."""
    span = voltages[-1] - voltages[0]
    outer = np.concatenate([[voltages[0] - span], voltages, [voltages[-1] + span]])
    values = frequency(voltages, frequencies, outer)
    return ", ".join(f"{volts:.6g}, {hertz * PHASE_FARADS:.9e}" for volts, hertz in zip(outer, values))


def divider_timing(time, positive, negative, fdiv, vdd):
    """Delay from the tank crossing to the fdiv rise, within one cycle, and the fdiv pulse in cycles."""
    time = np.asarray(time, dtype=float)
    tank = rising_edges(time, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float), 0.0)
    rises = rising_edges(time, np.asarray(fdiv, dtype=float), vdd / 2)
    falls = rising_edges(time, vdd - np.asarray(fdiv, dtype=float), vdd / 2)
    rises = rises[(rises > tank[1]) if tank.size > 1 else np.zeros(rises.size, bool)]
    if tank.size < 10 or rises.size < 1:
        raise MeasureError(f"the divider run gave {tank.size} tank crossings and {rises.size} fdiv rises")
    period = float(np.median(np.diff(tank)))
    delays, widths = [], []
    for rise in rises:
        before = tank[tank <= rise]
        delays.append(rise - before[-1])
        after = falls[falls > rise]
        if after.size:
            widths.append((after[0] - rise) / period)
    if not widths:
        raise MeasureError("no fdiv pulse ended inside the divider run")
    return float(np.median(delays)), float(np.median(widths)), period


def step_load(time, vctrl, icp, resistance, at, window=LOAD_WINDOW):
    """Capacitance and sink current on vctrl from a step of icp, which drives vctrl through R3.

    The sink is the mean current through R3 over the window before the step.
    The charge that R3 carries after it, less the sink's, over the change of
    vctrl gives the capacitance. vctrl is averaged over the window at each
    end, which takes out the tank's ripple.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    icp = np.asarray(icp, dtype=float)
    if time.shape != vctrl.shape or time.shape != icp.shape or time.size < 2:
        raise MeasureError("the load needs equal time, vctrl and icp vectors")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(icp))) or resistance <= 0:
        raise MeasureError("the load needs finite voltages and a positive resistance")
    if at - window < time[0] or at + 2 * window > time[-1]:
        raise MeasureError("the step and its windows do not fit in the record")
    current = (icp - vctrl) / resistance
    stop = time[-1]
    sink = window_mean(time, current, at - window, at)
    charge = window_mean(time, current, at, stop) * (stop - at) - sink * (stop - at)
    change = window_mean(time, vctrl, stop - window, stop) - window_mean(time, vctrl, at - window, at)
    if abs(change) < STEP_RESOLUTION:
        raise MeasureError(f"vctrl moved by {change * 1e3:.3f} mV across the step")
    capacitance = charge / change
    if capacitance <= 0:
        raise MeasureError(f"the step gave a capacitance of {capacitance:.3g} F")
    return float(capacitance), float(sink)


def filter_step_deck(header, netlist, vctrl, step, stop):
    """The filter alone with icp held and stepped as in the load run, for its own capacitance on vctrl."""
    at, size = step
    return "\n".join([
        "muntin-loop filter step",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        f"vicp icp 0 pwl(0 {vctrl:.4f} {at:.4e} {vctrl:.4f} {at + loopdeck.STEP_EDGE:.4e} {vctrl + size:.4f})",
        "xfilter icp vctrl c1top 0 filter",
        f".ic v(vctrl)={vctrl:.4f} v(c1top)={vctrl:.4f}",
        f".tran 20p {stop:.4e} 0 20p",
        ".control",
        "set filetype=binary",
        "run",
        "write filter_step.raw v(icp) v(vctrl)",
        ".endc",
        ".end",
    ]) + "\n"


def resistor_deck(header, netlist):
    """Operating point of the filter alone that gives R3 at the corner: 1 V across it, none across R1."""
    return "\n".join([
        "muntin-loop r3",
        f".include {header}",
        f".include {netlist}",
        "vicp icp 0 1",
        "vc1top c1top 0 1",
        "vvctrl vctrl 0 0",
        "xfilter icp vctrl c1top 0 filter",
        ".control",
        "op",
        "print -i(vicp)",
        ".endc",
        ".end",
    ]) + "\n"


def resistance_of(log_text):
    found = re.findall(r"^-i\(vicp\)\s*=\s*(\S+)", log_text, re.M)
    if len(found) != 1:
        raise ModelError("the R3 run printed no current")
    current = float(found[0])
    if not 1e-6 < current < 1e-2:
        raise ModelError(f"the R3 run gave {current:.3g} A for 1 V")
    return 1 / current


def divider_run(bench, band, modulus, run):
    """The transistor divider held at a modulus, for its delay and pulse width."""
    body = loopdeck.held_divider(modulus) + [loopdeck.KICK]
    saves = ["v(xpll.tankp)", "v(xpll.tankn)", "v(fdiv)"]
    deck = bench.deck("divider", loopdeck.controls(band, level=MID_LEVEL), body, run, saves)
    vectors = bench.solve(deck).vectors
    return divider_timing(vectors["time"], vectors["v(xpll.tankp)"], vectors["v(xpll.tankn)"],
                          vectors["v(fdiv)"], bench.vdd)


def build_cosim(folder, channel, width, first=FIRST_THRESHOLD, state=None):
    """The modulator and threshold wrapper in Icarus, for the model's d_cosim; width in seconds.

    The threshold moves width after the co-simulation sees fdiv rise, its
    output delay included. With a state of the modulator, the first interval
    is the state's next modulus.
    """
    if width <= COSIM_DELAY:
        raise ModelError(f"an fdiv pulse of {width * 1e12:.0f} ps is no longer than the co-simulation's delay")
    integer, fraction = fraction_word(channel)
    loaded = {} if state is None else wrapper_parameters(channel, state)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "phase_cosim.vvp"
    settings = {"N_INT": integer, "FRAC": fraction, "FIRST": first,
                "WIDTH_PS": round((width - COSIM_DELAY) * 1e12), **loaded}
    subprocess.run(["iverilog", "-g2012", "-s", "phase_cosim", "-o", str(vvp)]
                   + [f"-Pphase_cosim.{name}={value}" for name, value in settings.items()]
                   + [str(ROOT / "rtl/mash111.sv"), str(ROOT / "benches/phase_cosim.sv")],
                   check=True, stdout=subprocess.DEVNULL)
    if not vvp.is_file():
        raise ModelError(f"{vvp} was not built")
    return vvp


def model_lines(voltages, frequencies, delay, vvp, load=None):
    """Deck lines of the model: vctrl in, fdiv out through two kit inverters.

    delay is the divider's delay in oscillator cycles past the whole count,
    from the corner's own divider run, and load the capacitance and sink
    current that the tank puts on vctrl, from its own load run.
    """
    voltages, frequencies = tuning(voltages, frequencies)
    if not 0 <= delay < 1:
        raise ModelError(f"the divider delay of {delay} cycles lies outside one cycle")
    bits = [f"s{index}" for index in range(THRESHOLD_BITS)]
    names = " ".join([f"p{index}_d" for index in reversed(range(4))] + [f"{bit}_d" for bit in reversed(bits)])
    threshold = " + ".join(f"{2**index}*v({bit})" for index, bit in enumerate(bits))
    start = f"(v(phase)-v(threshold)-{delay:.6f})/{RAMP_CYCLES}"
    lines = [
        "",
        "* oscillator phase in cycles, from the tuning of the calibrated band",
        f"cphase phase 0 {PHASE_FARADS:g}",
        f"rphase phase 0 {PHASE_LEAK}",
        # the phase node climbs to thousands of volts, so the deck's shunt is cancelled on it
        f"bshunt 0 phase i=v(phase)/{loopdeck.SHUNT}",
        ".ic v(phase)=0",
        f"bphase 0 phase i=pwl(v(vctrl), {_pwl(voltages, frequencies)})",
    ]
    if load is not None:
        capacitance, sink = load
        if not 0 < capacitance < 20e-12 or not abs(sink) < 100e-6:
            raise ModelError(f"a load of {capacitance:.3g} F and {sink:.3g} A on vctrl is not the tank's")
        lines += [
            "",
            "* the running tank's load on vctrl",
            f"cvaractor vctrl 0 {capacitance:.4e}",
            f"isink vctrl 0 {sink:.4e}",
        ]
    lines += [
        "",
        "* modulator and divider threshold, rtl in icarus, clocked by fdiv",
        "afdiv [fdiv] [fdiv_d] model_adc",
        ".model model_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"amodel [fdiv_d] [{names}] phase_divider",
        f'.model phase_divider d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={COSIM_DELAY * 1e12:g}p',
        f"athreshold [{' '.join(f'{bit}_d' for bit in bits)}] [{' '.join(bits)}] unit_dac",
        ".model unit_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p",
        f"bthreshold threshold 0 v={threshold}",
        "",
        "* divider output through two kit inverters",
        f"bdivider fdiv_m 0 v={{vdd}}*min(max({start},0),1)",
        "xfdiv1 fdiv_m fdiv_b vbench 0 bench_inv",
        "xfdiv2 fdiv_b fdiv vbench 0 bench_inv",
    ]
    return lines


def model_saves():
    return ["v(phase)", "v(threshold)", "v(fdiv_m)"]

