"""Charge of the phase detector and pump per reference cycle, in the modulator's pattern and in a static sweep.

The phase error of a cycle is t_fdiv - t_ref at the phase detector's pins, so a late
fdiv gives UP and a positive charge into the filter.
"""

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from muntin.lock import rising_edges
from muntin.mash import sequence

REF_PERIOD = 10e-9
CHANNEL = 23.6
PATTERN_CYCLES = 200
WARM_CYCLES = 6
SEARCH_CYCLES = 40000
EDGE = 40e-12
SOURCE_RESISTANCE = 50

# pump code of channel 23.6 at each corner (model bench, schematic)
CODES = {"tt": 13, "ss": 14, "ff": 13}

# static sweep
SWEEP_SPAN = 2e-9
SWEEP_STEP = 0.1e-9
SWEEP_HOLD = 3
SLOPE_INNER = 0.2e-9
SLOPE_OUTER = 1.5e-9
FINE_SPAN = 0.1e-9
FINE_STEP = 0.01e-9

# varactor slices on vctrl at tt (vco bench, schematic), a MIM plate stands in
VARACTOR_SIDE = 33

MAX_STEP = 20e-12
# mmd's own output wire and the top-level route to the phase detector
FDIV_WIRE = "15f"


class ChargeError(Exception):
    pass


@dataclass
class Slopes:
    early: float
    late: float
    offset: float
    zero_phase: float
    early_intercept: float = 0.0
    late_intercept: float = 0.0

    def departure(self, errors, charges, within=FINE_SPAN):
        """The largest departure, sign kept, of points near zero from the line fitted on their own side."""
        errors = np.asarray(errors, dtype=float)
        charges = np.asarray(charges, dtype=float)
        near = np.abs(errors) <= within
        if not np.any(near):
            raise ChargeError("no sweep point lies near zero phase error")
        line = np.where(errors < 0, self.early * errors + self.early_intercept,
                        self.late * errors + self.late_intercept)
        gap = (charges - line)[near]
        return gap[np.argmax(np.abs(gap))]

    def mismatch_pct(self):
        return 100 * (self.early / self.late - 1)

    def mean_err_pct(self, icp):
        return 100 * ((self.early + self.late) / 2 / icp - 1)


def code_for(corner):
    try:
        return CODES[corner]
    except KeyError:
        raise ChargeError(f"no pump code is known for corner {corner!r}") from None


def quantisation_phase(channel, cycles, ref_period=REF_PERIOD, skip=0):
    """fdiv displacement of each cycle by the modulator, T_osc times the running sum of N - channel, mean removed."""
    moduli = sequence(channel, skip + cycles)
    t_osc = ref_period / channel
    running = np.concatenate([[0.0], np.cumsum(moduli - channel)[:-1]])
    phase = t_osc * running[skip:]
    return phase - phase.mean()


def busiest_window(channel, cycles, search=SEARCH_CYCLES, stride=100):
    """Start of the window of the modulator's sequence with the widest phase span.

    From reset at 23.6 the modulator stays in its first-order pattern (about 0.6 ns peak
    to peak) for some 2000 cycles, so the pattern is taken where its later stages act.
    """
    phase = quantisation_phase(channel, search)
    starts = range(0, search - cycles + 1, stride)
    spans = [np.ptp(phase[start:start + cycles]) for start in starts]
    return starts[int(np.argmax(spans))]


def sweep_steps(span=SWEEP_SPAN, step=SWEEP_STEP, fine_span=0.0, fine_step=FINE_STEP):
    """Static phase steps from 0 outwards, alternating in sign so that the filter stays near lock.

    Fine steps within fine_span of zero come first, for the dead zone and the glitches there.
    """
    steps = [0.0]
    for index in range(1, int(round(fine_span / fine_step))):
        steps += [-index * fine_step, index * fine_step]
    for index in range(1, int(round(span / step)) + 1):
        steps += [-index * step, index * step]
    return np.array(steps)


def pulse_pwl(edges, vdd, width, rise=EDGE):
    """A PWL clock with a rising edge at each time and a fixed high time."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or edges[0] < rise:
        raise ChargeError("the first edge must come after one edge time")
    if width < rise:
        raise ChargeError(f"a high time of {width:.3e} s is shorter than the edge")
    if np.any(np.diff(edges) < width + 3 * rise):
        raise ChargeError("two edges are closer than one pulse")
    points = ["0 0"]
    for edge in edges:
        for time, level in ((edge, 0), (edge + rise, vdd), (edge + rise + width, vdd),
                            (edge + 2 * rise + width, 0)):
            points.append(f"{time:.6e} {level}")
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def bits(code):
    if not 0 <= code < 32:
        raise ChargeError(f"pump code {code} is outside 0 to 31")
    return [(code >> index) & 1 for index in range(5)]


def _blocks(header, netlist, vdd, code):
    lines = [
        f".include {header}",
        f".include {netlist}",
        # At the default reltol the charge of a cycle carries about 1 fC rms of integration
        # error, which the noise sum would count as folded noise; 1e-4 halves what the
        # charge model leaves unexplained for 15 % more time points.
        ".option method=trap reltol=1e-4",
        ".nodeset v(nbias)=0.7 v(pbias)=0.63",
        "",
        "* supplies, the bench drivers on their own",
        f"vvdda vdda 0 {vdd}",
        f"vvddd vddd 0 {vdd}",
        f"vvbench vbench 0 {vdd}",
        "",
        "* bench driver, the same as the loop bench's",
        ".subckt bench_inv a y vdd vss",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6",
        ".ends bench_inv",
        "",
        "* static controls through a source resistance",
        f"ven en_s 0 {vdd}",
        "ren en_s en 1k",
    ]
    for index, bit in enumerate(bits(code)):
        lines += [f"vc{index} c{index}_s 0 {vdd if bit else 0}", f"rc{index} c{index}_s c{index} 1k"]
    lines += [
        "",
        "* bias, pump current and filter as in the top level",
        "xbias en nbias pbias vdda 0 bias",
        "xpump_ref en nbias pbias iu vdda 0 pump_ref",
        "xpump_dac c0 c1 c2 c3 c4 iu icp_ref vdda 0 pump_dac",
        "xopamp icp vdum nbias pbias vdda 0 opamp",
        "xfilter icp vctrl c1top 0 filter",
        f"xvar vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={VARACTOR_SIDE} l={VARACTOR_SIDE} $ varactor load, 2.2p",
    ]
    return lines


def transient_deck(name, header, netlist, vdd, code, vlock, reference, feedback, stop, max_step=None):
    """Phase detector, pump and filter near lock, driven by two clocks of given edge times."""
    t_osc = REF_PERIOD / CHANNEL
    lines = [f"phase detector and pump charge, {name}"] + _blocks(header, netlist, vdd, code)
    lines += [
        "",
        "* reference and fdiv through a real edge and two inverters each",
        f"vref_s ref_s 0 {pulse_pwl(reference, vdd, REF_PERIOD / 2 - 2 * EDGE)}",
        f"rref_s ref_s ref_a {SOURCE_RESISTANCE}",
        "xref1 ref_a ref_b vbench 0 bench_inv",
        "xref2 ref_b ref vbench 0 bench_inv",
        f"vfdiv_s fdiv_s 0 {pulse_pwl(feedback, vdd, t_osc)}",
        f"rfdiv_s fdiv_s fdiv_a {SOURCE_RESISTANCE}",
        "xfdiv1 fdiv_a fdiv_b vbench 0 bench_inv",
        "xfdiv2 fdiv_b fdiv vbench 0 bench_inv",
        f"cw_fdiv fdiv 0 {FDIV_WIRE}",
        "",
        "xpfd ref fdiv up upb dn dnb vddd 0 pfd",
        "xpump up upb dn dnb icp_ref out vdum vdda 0 pump",
        "vsense out icp 0",
        "",
        "* filter at the lock voltage, phase detector idle",
        f".ic v(vctrl)={vlock:.4f} v(c1top)={vlock:.4f} v(icp)={vlock:.4f}",
        f".ic v(xpfd.br)={vdd} v(xpfd.bf)={vdd} v(xpfd.af)=0",
        "",
        ".save v(ref) v(fdiv) i(vsense) v(icp) v(vdum) v(vctrl)",
        f".tran 5p {stop:.6e} 0 {(max_step or MAX_STEP) * 1e12:.0f}p",
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw v(ref) v(fdiv) i(vsense) v(icp) v(vdum) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_deck(header, netlist, vdd, code, vlock):
    """UP alone and DN alone into a control node held at the lock voltage."""
    lines = ["pump dc current at the lock voltage"] + _blocks(header, netlist, vdd, code)
    lines += [
        "",
        "* steering held, vctrl forced",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        "xpump up upb dn dnb icp_ref icp vdum vdda 0 pump",
        f"vforce icp 0 {vlock:.4f}",
        ".control",
        "op",
        "let iup = i(vforce)",
        'echo "dc_iup = $&iup"',
        "alter vup dc = 0",
        f"alter vupb dc = {vdd}",
        f"alter vdn dc = {vdd}",
        "alter vdnb dc = 0",
        "op",
        "let idn = -i(vforce)",
        'echo "dc_idn = $&idn"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_dc(text):
    """UP and DN currents from the dc deck's log."""
    found = {}
    for name in ("dc_iup", "dc_idn"):
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if match is None:
            raise ChargeError(f"{name} is missing from the dc log")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise ChargeError(f"{name} reads {match.group(1)!r}") from None
        if not 10e-6 < found[name] < 2e-3:
            raise ChargeError(f"{name} = {found[name]:.3e} A is not a pump current")
    return found["dc_iup"], found["dc_idn"]


def _vector(vectors, name):
    if name not in vectors:
        raise ChargeError(f"the run holds no vector {name}")
    values = np.asarray(vectors[name], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ChargeError(f"{name} holds values that are not finite")
    return values


def cycle_charges(time, current, reference, feedback, period=REF_PERIOD):
    """Charge and phase error of each reference cycle.

    Each cycle's charge is taken over one period centred on its reference edge, and its
    phase error from the fdiv edge nearest to that reference edge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise ChargeError("time and current differ in length")
    if reference.size == 0 or feedback.size == 0:
        raise ChargeError("a clock gave no edges")

    total = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    starts = reference - period / 2
    stops = reference + period / 2
    if starts[0] < time[0] or stops[-1] > time[-1]:
        raise ChargeError("a cycle's window lies outside the run")
    charges = np.interp(stops, time, total) - np.interp(starts, time, total)

    nearest = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    errors = feedback[nearest] - reference
    if np.any(np.abs(errors) > period / 3):
        raise ChargeError("a reference edge has no fdiv edge within a third of a period")
    return errors, charges


def fit_slopes(errors, charges, inner=SLOPE_INNER, outer=SLOPE_OUTER):
    """Early and late slopes (C/s) of charge against phase error, the charge at zero and the zero-charge phase."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    fitted = []
    for sign in (-1, 1):
        keep = (sign * errors >= inner) & (sign * errors <= outer)
        if np.count_nonzero(keep) < 3:
            raise ChargeError("fewer than three sweep points on one side")
        fitted.append(np.polyfit(errors[keep], charges[keep], 1))
    (early, early_intercept), (late, late_intercept) = fitted

    # charge at zero from the two points that straddle it
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    below = np.nonzero(errors <= 0)[0]
    above = np.nonzero(errors > 0)[0]
    if below.size == 0 or above.size == 0:
        raise ChargeError("the sweep does not straddle zero phase error")
    low, high = below[-1], above[0]
    offset = np.interp(0.0, [errors[low], errors[high]], [charges[low], charges[high]])

    # phase error at which the charge changes sign, nearest to zero
    crossing = np.nonzero(np.diff(np.sign(charges)) != 0)[0]
    if crossing.size == 0:
        raise ChargeError("the charge does not change sign over the sweep")
    index = crossing[np.argmin(np.abs(errors[crossing]))]
    zero = np.interp(0.0, [charges[index], charges[index + 1]], [errors[index], errors[index + 1]])
    return Slopes(early, late, offset, zero, early_intercept, late_intercept)


def charge_error(errors, charges, icp):
    """Each cycle's charge less Icp times its phase error."""
    return np.asarray(charges, dtype=float) - icp * np.asarray(errors, dtype=float)


def nonlinear_error(errors, charges):
    """Each cycle's charge less the straight line fitted through all cycles."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.size < 3 or np.ptp(errors) == 0:
        raise ChargeError("a line needs three cycles of differing phase error")
    return charges - np.polyval(np.polyfit(errors, charges, 1), errors)


def write_sequence(path, errors, charges, icp):
    residual = charge_error(errors, charges, icp)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "phase_error_s", "charge_c", "charge_error_c"])
        for index, (error, charge, rest) in enumerate(zip(errors, charges, residual)):
            writer.writerow([index, f"{error:.6e}", f"{charge:.6e}", f"{rest:.6e}"])


def read_sequence(path):
    """Phase error, charge and charge error of each cycle from a written sequence."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.open()))
    except OSError as error:
        raise ChargeError(f"{path}: cannot read ({error.strerror})") from error
    if not rows:
        raise ChargeError(f"{path} holds no cycles")
    try:
        table = np.array([[float(row[key]) for key in ("phase_error_s", "charge_c", "charge_error_c")]
                          for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise ChargeError(f"{path}: unreadable row ({error})") from error
    return table[:, 0], table[:, 1], table[:, 2]


def pattern_edges(channel, cycles, offset, skip=0, warm=WARM_CYCLES, start=5e-9, period=REF_PERIOD):
    """Reference and fdiv source edges: warm-up cycles at the offset, then the modulator's pattern."""
    phase = np.concatenate([np.zeros(warm), quantisation_phase(channel, cycles, period, skip)])
    reference = start + period * np.arange(warm + cycles)
    return reference, reference + offset + phase


def sweep_edges(steps, hold=SWEEP_HOLD, warm=WARM_CYCLES, start=5e-9, period=REF_PERIOD):
    """Reference and fdiv source edges holding each step for some cycles; the last of each is measured."""
    phase = np.concatenate([np.zeros(warm), np.repeat(steps, hold)])
    reference = start + period * np.arange(phase.size)
    measured = warm + hold * np.arange(len(steps)) + hold - 1
    return reference, reference + phase, measured


def measure(vectors, vdd, cycles):
    """Phase errors and charges of the given cycles (indices of reference edges) from a transient's vectors."""
    time = _vector(vectors, "time")
    level = vdd / 2
    reference = rising_edges(time, _vector(vectors, "v(ref)"), level)
    feedback = rising_edges(time, _vector(vectors, "v(fdiv)"), level)
    cycles = np.asarray(cycles, dtype=int)
    if reference.size <= cycles.max():
        raise ChargeError(f"the reference gave {reference.size} edges, {cycles.max() + 1} are needed")
    return cycle_charges(time, _vector(vectors, "i(vsense)"), reference[cycles], feedback)


def vdum_peak(vectors, start):
    """The largest v(vdum) - v(icp) in magnitude from start on, sign kept."""
    time = _vector(vectors, "time")
    difference = (_vector(vectors, "v(vdum)") - _vector(vectors, "v(icp)"))[time >= start]
    if difference.size == 0:
        raise ChargeError("no samples for the vdum peak")
    return difference[np.argmax(np.abs(difference))]
