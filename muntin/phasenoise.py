"""Oscillator phase noise estimated from the impulse sensitivity and the noise at the cycle's bias points.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
figures are estimates. Charge kicks between the tank nodes in one transient give the
differential impulse sensitivity h (rad/C). The tank nodes are then held at the cycle's
voltages in turn, and .noise gives the differential noise current into them.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from muntin import tank, tuning
from muntin.blockdeck import BlockError, read_wrdata
from muntin.lock import MeasureError

KICKS = 32
KICK_CHARGE = 50e-15
KICK_EDGE = 5e-12
KICK_START = 30e-9
KICK_GAP = 3e-9
BIAS_POINTS = 16
# each tank node is held through this noiseless resistor, far below every impedance on it
HOLD_OHMS = 0.1
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
WHITE_REFERENCE_HZ = 10e6
FLICKER_STOP_HZ = 100e3
OFFSET_HZ = 1e6
REFERENCE_FILE = "isf_reference.txt"
BUFFER_NOISE_FILE = "clk_noise.txt"
JITTER_START_HZ = 1e6
KICKED_FILE = "isf_kicked.txt"


@dataclass
class Sensitivity:
    phases: np.ndarray
    gains: np.ndarray
    period: float
    bias_phases: np.ndarray
    positive: np.ndarray
    negative: np.ndarray
    clock_slew: float


@dataclass
class Estimate:
    phase_noise_dbc: float
    white_dbc: float
    flicker_dbc: float
    corner_hz: float
    isf_rms: float
    isf_mean: float
    buffer_jitter: float = None


def kick_times(period, kicks=KICKS, start=KICK_START, gap=KICK_GAP):
    """Kick times a whole number of periods apart plus 1/kicks of a period, so the phases step evenly."""
    spacing = round(gap / period) * period + period / kicks
    return start + spacing * np.arange(kicks)


def kick_source(times, charge=KICK_CHARGE, edge=KICK_EDGE):
    """A trapezoid a kick of the given charge at each time, as a PWL voltage of one volt per mA."""
    height = charge / (2 * edge) * 1e3
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + edge:.6e} {height:.6g}",
                   f"{time + 2 * edge:.6e} {height:.6g}", f"{time + 3 * edge:.6e} 0"]
    rows = [" ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    return "vkick kick 0 pwl(" + "\n+ ".join(rows) + ")"


def isf_deck(corner, band, level, period, kicked=True):
    """A reference transient and the same with kicks, at one band and level.

    Without kicked, the deck runs the reference alone, from which reference_period
    reads the period that the kicks are spaced on.
    """
    times = kick_times(period)
    stop = times[-1] + KICK_GAP + 2 * period
    lines = corner.preamble("oscillator impulse sensitivity from charge kicks")
    lines += tuning.oscillator_lines(corner.vdd, band, level)
    lines += [
        "* charge kicks from tankn into tankp",
        kick_source(times),
        "gkick tankn tankp kick 0 1m",
        "",
        ".ic v(tankp)=1.05 v(tankn)=0.95",
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tankp) v(tankn) v(clk)",
    ]
    lines += tuning.point_lines(corner.vdd, band, level)
    lines += [
        "alter @gkick[gain] = 0",
        f"tran {tuning.STEP:.3g} {stop:.5g} 0 {tuning.STEP:.3g}",
        f"wrdata {REFERENCE_FILE} v(tankp) v(tankn) v(clk)",
    ]
    if kicked:
        lines += [
            "destroy all",
            "alter @gkick[gain] = 1m",
            f"tran {tuning.STEP:.3g} {stop:.5g} 0 {tuning.STEP:.3g}",
            f"wrdata {KICKED_FILE} v(tankp) v(tankn)",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", times


def reference_period(folder, start=KICK_START):
    """The tank's period over the kick window of a reference run."""
    reference = read_wrdata(Path(folder) / REFERENCE_FILE, ["v(tankp)", "v(tankn)"])
    try:
        return 1 / tank.frequency(reference["scale"], reference["v(tankp)"], reference["v(tankn)"],
                                  start, tuning.MIN_SWING)
    except MeasureError as error:
        raise BlockError(f"{REFERENCE_FILE}: {error}") from error


def sensitivity(reference, kicked, times, charge=KICK_CHARGE, edge=KICK_EDGE):
    """Phase of each kick in the cycle (0 to 1 from the rising differential crossing) and h in rad/C."""
    base = tank.crossings(reference["scale"], reference["v(tankp)"], reference["v(tankn)"])
    moved = tank.crossings(kicked["scale"], kicked["v(tankp)"], kicked["v(tankn)"])
    count = min(base.size, moved.size)
    if count < 20 or abs(base.size - moved.size) > 1:
        raise BlockError(f"{base.size} and {moved.size} tank crossings do not pair")
    base, moved = base[:count], moved[:count]
    period = np.mean(np.diff(base[base > times[0] - 5e-9]))
    centres = np.asarray(times) + 1.5 * edge
    # the two runs start from slightly different states, so the shift holds a constant part,
    # and the kicks' phases are read on the kicked run's own crossings
    first = np.nonzero(moved < centres[0])[0]
    if first.size == 0:
        raise BlockError("a kick comes before the first tank crossing")
    shift = moved - base - (moved[first[-1]] - base[first[-1]])
    if np.max(np.abs(shift[first[-1]:])) > period / 4:
        raise BlockError("the kicks moved the tank by more than a quarter period")
    phases, gains = [], []
    for index, centre in enumerate(centres):
        before = np.nonzero(moved < centre)[0][-1]
        following = centres[index + 1] if index + 1 < len(centres) else moved[-1] + period / 2
        after = np.nonzero(moved < following - period)[0][-1]
        # the phase lag a kick leaves, read one period before the next kick
        step = -2 * np.pi * (shift[after] - shift[before]) / period
        phases.append(((centre - moved[before]) / period) % 1.0)
        gains.append(step / charge)
    # a period 0.1 % off the tank's own leaves a quarter of the cycle without kicks,
    # which the means over the cycle would bridge with a straight line
    ordered = np.sort(phases)
    widest = np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]])))
    if widest > 2 / len(centres):
        raise BlockError(f"the kicks leave {widest:.3f} of the cycle unsampled")
    return np.array(phases), np.array(gains), period


def bias_points(reference, period, start, count=BIAS_POINTS):
    """Tank voltages at count phases of one settled cycle after start, from the rising crossing."""
    time = reference["scale"]
    edges = tank.crossings(time, reference["v(tankp)"], reference["v(tankn)"])
    edges = edges[edges > start]
    if edges.size < 2:
        raise BlockError("no settled cycle for the bias points")
    moments = edges[0] + period * np.arange(count) / count
    return (np.arange(count) / count, np.interp(moments, time, reference["v(tankp)"]),
            np.interp(moments, time, reference["v(tankn)"]))


def noise_file(index):
    return f"tank_noise_{index:02d}.txt"


def noise_deck(corner, band, level, positive, negative):
    """.noise of the oscillator with the tank held at each bias point of the cycle."""
    # the noise analysis's own operating point needs more iterations than the default
    lines = corner.preamble("oscillator noise at the cycle's bias points", "method=trap itl1=1000")
    lines += tuning.oscillator_lines(corner.vdd, band, level)
    lines += [
        "* tank nodes held through noiseless resistors",
        "vholdp holdp 0 1 ac 1",
        "vholdn holdn 0 1",
        f"rholdp holdp tankp {HOLD_OHMS:g} noisy=0",
        f"rholdn holdn tankn {HOLD_OHMS:g} noisy=0",
        "",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    lines += tuning.point_lines(corner.vdd, band, level)
    for index, (high, low) in enumerate(zip(positive, negative)):
        lines += [
            f"alter vholdp dc = {high:.5f}",
            f"alter vholdn dc = {low:.5f}",
            f"noise v(tankp,tankn) vholdp dec 5 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
            "setplot noise1",
            f"wrdata {noise_file(index)} onoise_spectrum",
            "destroy all",
        ]
        if index == 0:
            # the first point is the tank's crossing, where the buffer's output switches
            lines += [
                f"noise v(clk) vholdp dec 5 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                "setplot noise1",
                f"wrdata {BUFFER_NOISE_FILE} onoise_spectrum",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def differential_density(path):
    """Frequency and differential noise current density in A^2/Hz of one bias point."""
    columns = read_wrdata(path, ["onoise_spectrum"])
    density = (columns["onoise_spectrum"] / (2 * HOLD_OHMS)) ** 2
    if np.any(density <= 0):
        raise BlockError(f"{path}: a noise density that is not positive")
    return columns["scale"], density


def periodic_mean(phases, values):
    """Mean over a cycle of samples at uneven phases, by the trapezoid rule with wrap-around."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    wrapped = np.concatenate([phases, [phases[0] + 1.0]])
    closed = np.concatenate([values, [values[0]]])
    return float(np.sum((closed[1:] + closed[:-1]) / 2 * np.diff(wrapped)))


def periodic_interp(phases, values, at):
    order = np.argsort(phases)
    phases, values = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(np.asarray(at) % 1.0, np.concatenate([phases - 1, phases, phases + 1]),
                     np.concatenate([values, values, values]))


def estimate(kick_phases, gains, bias_phases, frequency, densities, carrier, offset=OFFSET_HZ):
    """L(offset) in dBc/Hz from the white noise at the carrier and the flicker excess at the offset.

    densities holds one row a bias point over frequency. The white part uses the mean of
    h^2 times the density at the carrier. The flicker part is the density above its value
    at WHITE_REFERENCE_HZ, taken as one source correlated over the cycle and fitted as a/f.
    The corner is the offset where the two parts are equal.
    """
    frequency = np.asarray(frequency, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if not frequency[0] <= offset <= WHITE_REFERENCE_HZ <= carrier <= frequency[-1]:
        raise BlockError("the noise sweep does not cover the offset, the white reference and the carrier")

    def density_at(hertz):
        logs = [np.interp(np.log(hertz), np.log(frequency), np.log(row)) for row in densities]
        return np.exp(np.array(logs))

    white = density_at(carrier)
    reference = density_at(WHITE_REFERENCE_HZ)
    white_term = periodic_mean(kick_phases, gains**2 * periodic_interp(bias_phases, white, kick_phases))

    def flicker_term(hertz):
        excess = np.clip(density_at(hertz) - reference, 0, None)
        root = periodic_interp(bias_phases, np.sqrt(excess), kick_phases)
        return periodic_mean(kick_phases, gains * root) ** 2

    # the flicker part is fitted as a/f well below the white reference, where the excess is clean
    low = frequency[frequency <= FLICKER_STOP_HZ]
    if low.size < 3:
        raise BlockError("the noise sweep has too few points for the flicker fit")
    coefficient = float(np.mean([flicker_term(hertz) * hertz for hertz in low]))
    omega = 2 * np.pi * offset
    white_l = white_term / (2 * omega**2)
    flicker_l = coefficient / offset / (2 * omega**2)
    corner = coefficient / white_term
    rms = np.sqrt(periodic_mean(kick_phases, gains**2))
    return Estimate(10 * np.log10(white_l + flicker_l), 10 * np.log10(white_l),
                    10 * np.log10(max(flicker_l, 1e-300)), corner, rms,
                    periodic_mean(kick_phases, gains))


def slew(time, voltage, level, start):
    """Mean slope in V/s of the rising crossings of a level after start."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    index = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level) & (time[:-1] > start))[0]
    if index.size < 3:
        raise BlockError(f"{index.size} rising crossings of {level:.3f} V are too few for a slew")
    return float(np.mean((voltage[index + 1] - voltage[index]) / (time[index + 1] - time[index])))


def edge_jitter(frequency, density, slope, start=JITTER_START_HZ):
    """Rms edge jitter in s from an output noise density in V/sqrt(Hz) integrated above start."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = frequency >= start
    if np.count_nonzero(keep) < 2 or slope <= 0:
        raise BlockError("the buffer noise needs a positive slew and a sweep above its start")
    return float(np.sqrt(np.trapezoid(power[keep], frequency[keep])) / slope)


def write_csv(folder, kick_phases, gains, bias_phases, positive, negative, frequency, densities):
    """isf.csv with h by kick phase, tank_noise.csv with the density by bias point and frequency."""
    order = np.argsort(kick_phases)
    with open(f"{folder}/isf.csv", "w") as handle:
        handle.write("phase,isf_rad_per_c\n")
        for index in order:
            handle.write(f"{kick_phases[index]:.4f},{gains[index]:.5e}\n")
    with open(f"{folder}/tank_noise.csv", "w") as handle:
        handle.write("phase,vp_v,vn_v,frequency_hz,current_a2_hz\n")
        for index, phase in enumerate(bias_phases):
            for hertz, value in zip(frequency, densities[index]):
                handle.write(f"{phase:.4f},{positive[index]:.4f},{negative[index]:.4f},{hertz:.5g},{value:.4e}\n")


def read_isf(folder, times, vdd):
    """Impulse sensitivity, the cycle's bias points and the buffer's output slew from the kick runs."""
    names = ["v(tankp)", "v(tankn)"]
    reference = read_wrdata(Path(folder) / REFERENCE_FILE, names + ["v(clk)"])
    kicked = read_wrdata(Path(folder) / KICKED_FILE, names)
    phases, gains, period = sensitivity(reference, kicked, times)
    bias_phases, positive, negative = bias_points(reference, period, times[0] - 5 * period)
    clock = slew(reference["scale"], reference["v(clk)"], vdd / 2, times[0])
    return Sensitivity(phases, gains, period, bias_phases, positive, negative, clock)


def read_noise(folder, isf):
    """Phase noise estimate and the buffer's edge jitter from the noise runs; writes the CSV tables."""
    rows = [differential_density(Path(folder) / noise_file(index)) for index in range(len(isf.bias_phases))]
    frequency = rows[0][0]
    if any(hertz.shape != frequency.shape for hertz, _ in rows):
        raise BlockError("the bias points' noise sweeps differ")
    densities = np.array([density for _, density in rows])
    result = estimate(isf.phases, isf.gains, isf.bias_phases, frequency, densities, 1 / isf.period)
    write_csv(folder, isf.phases, isf.gains, isf.bias_phases, isf.positive, isf.negative,
              frequency, densities)
    buffer = read_wrdata(Path(folder) / BUFFER_NOISE_FILE, ["onoise_spectrum"])
    result.buffer_jitter = edge_jitter(buffer["scale"], buffer["onoise_spectrum"], isf.clock_slew)
    return result
