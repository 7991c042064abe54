"""Phase-domain model of the charge-pump loop: open-loop gain, margin and the cycle-by-cycle response."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from muntin import lock, rtlparams

REF_HZ = 100e6
DIVIDER_DELAY = 1e-9
SEARCH_LOW_HZ = 1e3
SEARCH_POINTS = 400
FIXED_POINT_STEPS = 3
FIXED_POINT_TOLERANCE = 1e-16
SETTLE_CYCLES = 800
SINK_UNIT = 1e-6
DRIFT_UNIT = 1e6
FILTER_NODES = ("c1top", "icp", "vctrl")


class ModelError(Exception):
    pass


def _finite(name, value, positive=False):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        kind = "positive" if positive else "non-negative"
        raise ModelError(f"{name} must be finite and {kind}, not {value}")
    return value


@dataclass(frozen=True)
class Loop:
    """Loop parameters in SI units, Kvco in Hz/V.

    c3 is the filter's own capacitor and varactor the oscillator's load on
    vctrl. sampling_delay None stands for half the reference period.
    """

    icp: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    kvco: float
    n: float
    varactor: float = 0.0
    ref_hz: float = REF_HZ
    divider_delay: float = DIVIDER_DELAY
    sampling_delay: float | None = None

    def __post_init__(self):
        for name in ("icp", "r1", "c1", "kvco", "n", "ref_hz"):
            _finite(name, getattr(self, name), positive=True)
        for name in ("c2", "r3", "c3", "varactor", "divider_delay"):
            _finite(name, getattr(self, name))
        if self.sampling_delay is not None:
            _finite("sampling_delay", self.sampling_delay)

    @property
    def ref_period(self):
        return 1 / self.ref_hz

    @property
    def c_vctrl(self):
        return self.c3 + self.varactor

    @property
    def f_osc(self):
        return self.n * self.ref_hz

    @property
    def loop_delay(self):
        sampling = self.ref_period / 2 if self.sampling_delay is None else self.sampling_delay
        return sampling + self.divider_delay


# frequency domain

def _s(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ModelError("frequencies must be finite and positive")
    return 2j * np.pi * frequency


def _node_parts(loop, frequency):
    """Impedance at icp and the R3-C3 divider from icp to vctrl."""
    s = _s(frequency)
    y1 = s * loop.c1 / (1 + s * loop.r1 * loop.c1)
    y3 = s * loop.c_vctrl / (1 + s * loop.r3 * loop.c_vctrl)
    return 1 / (y1 + s * loop.c2 + y3), 1 / (1 + s * loop.r3 * loop.c_vctrl)


def impedance(loop, frequency):
    """Transimpedance from the pump current to vctrl, in ohms."""
    z_icp, divider = _node_parts(loop, frequency)
    return z_icp * divider


def open_loop(loop, frequency):
    """Open-loop gain G(f) with the sampling and divider delays."""
    s = _s(frequency)
    delay = np.exp(-s * loop.loop_delay)
    return loop.icp * impedance(loop, frequency) * loop.kvco / (loop.n * s) * delay


def open_loop_phase(loop, frequency):
    """Phase of G in degrees, unwrapped by parts, so that it can pass -180."""
    z_icp, divider = _node_parts(loop, frequency)
    frequency = np.asarray(frequency, dtype=float)
    return np.degrees(np.angle(z_icp) + np.angle(divider)) - 90 - 360 * frequency * loop.loop_delay


def crossover(loop):
    """Lowest frequency where |G| falls through one, found by root finding."""
    grid = np.geomspace(SEARCH_LOW_HZ, loop.ref_hz / 2, SEARCH_POINTS)
    level = np.log(np.abs(open_loop(loop, grid)))
    if level[0] <= 0:
        raise ModelError(f"|G| is below one already at {SEARCH_LOW_HZ:.0f} Hz")
    falls = np.nonzero((level[:-1] > 0) & (level[1:] <= 0))[0]
    if falls.size == 0:
        raise ModelError("|G| does not fall through one below half the reference frequency")
    low, high = np.log(grid[falls[0]]), np.log(grid[falls[0] + 1])
    root = brentq(lambda x: np.log(np.abs(open_loop(loop, np.exp(x)))), low, high, xtol=1e-12)
    return float(np.exp(root))


def phase_margin(loop, fc=None):
    """Phase margin in degrees at the crossover."""
    fc = crossover(loop) if fc is None else fc
    return float(180 + open_loop_phase(loop, fc))


# state space of the filter and the oscillator phase

def _filter_matrices(loop):
    """A, B, C, D of the filter, zero capacitors reduced out.

    Nodes are c1top, icp and vctrl, and a zero R3 merges vctrl into icp. The
    two inputs are the pump current into icp and a sink current drawn from
    vctrl; the output is vctrl.
    """
    caps = [loop.c1, loop.c2, loop.c_vctrl]
    conductance = np.zeros((3, 3))
    pairs = [(0, 1, 1 / loop.r1)]
    if loop.r3 > 0:
        pairs.append((1, 2, 1 / loop.r3))
    for first, second, g in pairs:
        conductance[first, first] += g
        conductance[second, second] += g
        conductance[first, second] -= g
        conductance[second, first] -= g
    inject = np.array([[0.0, 0.0], [1.0, 0.0], [0.0, -1.0]])
    output = 2
    if loop.r3 == 0:
        caps = [caps[0], caps[1] + caps[2]]
        conductance = conductance[:2, :2]
        inject = np.array([[0.0, 0.0], [1.0, -1.0]])
        output = 1

    dynamic = [i for i in range(len(caps)) if caps[i] > 0]
    algebraic = [i for i in range(len(caps)) if caps[i] == 0]
    g_dd = conductance[np.ix_(dynamic, dynamic)]
    if algebraic:
        g_aa = conductance[np.ix_(algebraic, algebraic)]
        g_da = conductance[np.ix_(dynamic, algebraic)]
        solve_x = -np.linalg.solve(g_aa, conductance[np.ix_(algebraic, dynamic)])
        solve_i = np.linalg.solve(g_aa, inject[algebraic])
        g_red = g_dd + g_da @ solve_x
        b_red = inject[dynamic] - g_da @ solve_i
    else:
        g_red, b_red = g_dd, inject[dynamic]
    cap = np.array([caps[i] for i in dynamic])

    if output in dynamic:
        c = np.zeros(len(dynamic))
        c[dynamic.index(output)] = 1.0
        d = np.zeros(2)
    else:
        row = algebraic.index(output)
        c, d = solve_x[row], solve_i[row]
    # the filter's own node of each dynamic state; a zero r3 merges vctrl into icp
    nodes = [FILTER_NODES[i] if loop.r3 > 0 else ("c1top", "icp")[i] for i in dynamic]
    return -g_red / cap[:, None], b_red / cap[:, None], c, d, nodes


def _expm(matrix):
    """Matrix exponential by scaling, Taylor series and squaring.

    scipy's expm calls threaded LAPACK, which on a loaded machine costs
    milliseconds for a 5 by 5 matrix, so small matrices are done here.
    """
    norm = np.abs(matrix).sum(axis=0).max()
    squarings = int(np.ceil(np.log2(norm / 0.25))) if norm > 0.25 else 0
    scaled = matrix / 2.0 ** squarings
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 13):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


class _Propagator:
    """Exact propagation of the filter nodes and the fdiv displacement over constant inputs.

    The filter nodes are held relative to the final control voltage. The
    last state is the displacement of the oscillator's count in reference
    periods, which falls as the oscillator runs fast. The inputs are the
    pump current in units of icp, a sink drawn from vctrl in microamperes
    and a drift of the oscillator's frequency in megahertz, so that the
    matrix entries stay within a few decades of each other.
    """

    def __init__(self, loop):
        a, b, c, d, nodes = _filter_matrices(loop)
        size = a.shape[0]
        k = loop.kvco / loop.f_osc / loop.ref_period
        matrix = np.zeros((size + 4, size + 4))
        matrix[:size, :size] = a
        matrix[size, :size] = -k * c
        matrix[:size, size + 1] = b[:, 0] * loop.icp
        matrix[size, size + 1] = -k * d[0] * loop.icp
        matrix[:size, size + 2] = b[:, 1] * SINK_UNIT
        matrix[size, size + 2] = -k * d[1] * SINK_UNIT
        # a drift of df moves the count by df / f_osc of a reference period every period
        matrix[size, size + 3] = -DRIFT_UNIT / loop.f_osc / loop.ref_period
        self.matrix = matrix
        self.icp = loop.icp
        self.size = size
        self.output = (c, d)
        self.nodes = nodes
        self.cache = {}

    def __call__(self, state, duration, current=0.0, sink=0.0, drift=0.0):
        if duration < 0:
            raise ModelError(f"negative propagation time {duration:.3e} s")
        step = self.cache.get(duration)
        if step is None:
            step = _expm(self.matrix * duration)
            if len(self.cache) < 8:
                self.cache[duration] = step
        inputs = np.array([current / self.icp, sink / SINK_UNIT, drift / DRIFT_UNIT])
        return step[:-3, :-3] @ state + step[:-3, -3:] @ inputs

    def vctrl(self, state, current=0.0, sink=0.0):
        c, d = self.output
        return float(c @ state[:self.size] + d[0] * current + d[1] * sink)


def _node_preset(vctrl, nodes):
    """Preset of each dynamic filter state from one voltage or from one for each filter node."""
    if isinstance(vctrl, dict):
        unknown = set(vctrl) - set(FILTER_NODES)
        if unknown or set(vctrl) != set(FILTER_NODES):
            raise ModelError(f"the filter preset needs {', '.join(FILTER_NODES)}, not {sorted(vctrl)}")
        values = [float(vctrl[node]) for node in nodes]
    else:
        values = [float(vctrl)] * len(nodes)
    if not all(math.isfinite(value) for value in values):
        raise ModelError("the filter preset is not finite")
    return values


def _per_cycle(name, value, cycles):
    """A constant or one value per cycle, as an array of one value per cycle."""
    values = np.asarray(value, dtype=float)
    if values.ndim == 0:
        values = np.full(cycles, float(values))
    if values.shape != (cycles,) or not np.all(np.isfinite(values)):
        raise ModelError(f"the {name} holds {values.size} values for {cycles} cycles, or one not finite")
    return values


@dataclass
class Run:
    """Result of a cycle-by-cycle run, one value per reference edge.

    residual is in the sign of lock.phase_residual (fdiv late is positive),
    error is the phase error the PFD sees, charge the pump's net charge and
    vctrl the control voltage's deviation from its final value.
    """

    times: np.ndarray
    residual: np.ndarray
    error: np.ndarray
    charge: np.ndarray
    vctrl: np.ndarray
    displacement: np.ndarray


def simulate(loop, cycles, phase=0.0, vctrl=0.0, moduli=None, charge=None, offset=0.0, sink=0.0, drift=0.0):
    """Charge-pump loop from a preset, one reference cycle at a time.

    phase is the preset fdiv lag behind the reference in seconds and vctrl
    the preset control voltage minus its final value, applied to every
    filter node, or a mapping of c1top, icp and vctrl to each node's own. moduli is the divider sequence (None for an integer
    divider at loop.n). charge maps the phase error in seconds to the
    pump's net charge in coulombs per cycle; the default is the linear pump
    icp * (error - offset). The pulse starts at the earlier edge and lasts
    |charge| / icp. sink is a current in A drawn from vctrl, such as the
    varactors' leakage, which the pump must replace every cycle, and drift
    a shift in Hz of the oscillator's frequency at a given vctrl, such as
    its bias settling after start; each is one value for the whole run or
    one value per cycle, cycle k running from half a period before its
    reference edge. The PFD's sampling is in the run itself, and the
    divider delay is the lag of fdiv behind the oscillator's count.
    """
    cycles = int(cycles)
    if cycles < 2:
        raise ModelError("a run needs at least two cycles")
    for name, value in (("phase", phase), ("offset", offset)):
        if not math.isfinite(value):
            raise ModelError(f"{name} preset is not finite")
    sinks = _per_cycle("sink", sink, cycles)
    drifts = _per_cycle("drift", drift, cycles)
    period = loop.ref_period
    t_osc = period / loop.n
    if moduli is None:
        accumulated = np.zeros(cycles)
    else:
        moduli = np.asarray(moduli, dtype=float)
        if moduli.size < cycles - 1 or not np.all(np.isfinite(moduli)):
            raise ModelError(f"the divider sequence holds {moduli.size} values for {cycles} cycles")
        accumulated = np.concatenate([[0.0], np.cumsum(moduli[:cycles - 1] - loop.n)])
    if charge is None:
        def charge(error):
            return loop.icp * (error - offset)

    propagate = _Propagator(loop)
    half = period / 2
    delay = loop.divider_delay
    if delay >= half:
        raise ModelError(f"a divider delay of {delay * 1e9:.2f} ns is not less than half a period")
    state = np.zeros(propagate.size + 1)
    state[:propagate.size] = _node_preset(vctrl, propagate.nodes)
    # the run starts half a period before the first reference edge, with the preset error at that edge
    state[-1] = (phase - delay) / period - propagate(state, half - delay, 0.0, sinks[0], drifts[0])[-1]

    result = {name: np.empty(cycles) for name in ("residual", "error", "charge", "vctrl", "displacement")}
    for k in range(cycles):
        inputs = (sinks[k], drifts[k])
        quantisation = t_osc * accumulated[k]
        at_edge = propagate(state, half, 0.0, *inputs)
        error = delay + propagate(state, half - delay, 0.0, *inputs)[-1] * period + quantisation

        # fdiv follows the oscillator's count by the divider delay, and an UP pulse may run meanwhile
        for _ in range(FIXED_POINT_STEPS):
            lag = error - delay
            if half + lag <= 0 or abs(error) >= half:
                raise ModelError(f"cycle {k}: phase error {error * 1e9:.2f} ns, the loop slipped")
            counted = (propagate(state, half + lag, 0.0, *inputs) if lag <= 0
                       else propagate(at_edge, lag, loop.icp, *inputs))
            previous, error = error, delay + counted[-1] * period + quantisation
            if abs(error - previous) < FIXED_POINT_TOLERANCE:
                break
        if abs(error) >= half:
            raise ModelError(f"cycle {k}: phase error {error * 1e9:.2f} ns, the loop slipped")

        pulse = float(charge(error))
        if not math.isfinite(pulse):
            raise ModelError(f"cycle {k}: the pump charge at {error * 1e12:.1f} ps is not finite")
        start = half + min(error, 0.0)
        width = abs(pulse) / loop.icp
        if start + width > period:
            raise ModelError(f"cycle {k}: the pump pulse of {width * 1e9:.2f} ns runs into the next cycle")
        before = propagate(state, start, 0.0, *inputs)
        after = propagate(before, width, math.copysign(loop.icp, pulse), *inputs)
        state = propagate(after, period - start - width, 0.0, *inputs)

        result["residual"][k] = error - quantisation
        result["error"][k] = error
        result["charge"][k] = pulse
        result["vctrl"][k] = propagate.vctrl(at_edge, 0.0, sinks[k])
        result["displacement"][k] = at_edge[-1] * period

    return Run(np.arange(cycles) * period, **result)


# settling and lock time

def settle_time(times, residual):
    """Time from which the residual stays within the lock band of its final mean.

    The band and window are the lock judgement's: 50 ps about the mean of the
    last 0.5 us, which must itself lie within the band.
    """
    times = np.asarray(times, dtype=float)
    residual = np.asarray(residual, dtype=float)
    if times.shape != residual.shape or times.size < 2 or not np.all(np.isfinite(residual)):
        raise ModelError("settling needs equal, finite time and residual vectors")
    final = times >= times[-1] - lock.RESIDUAL_WINDOW
    if times[-1] - times[0] < lock.RESIDUAL_WINDOW or np.count_nonzero(final) < 2:
        raise ModelError("the run is shorter than the final window")
    within = np.abs(residual - residual[final].mean()) <= lock.RESIDUAL_BAND
    if not np.all(within[final]):
        raise ModelError("the residual has not settled within the final window")
    outside = np.nonzero(~within)[0]
    return float(times[outside[-1] + 1] if outside.size else times[0])


def settle(loop, phase, vctrl, cycles=SETTLE_CYCLES, **options):
    """Settling time in seconds of the model from a preset; options go to simulate."""
    run = simulate(loop, cycles, phase, vctrl, **options)
    return settle_time(run.times, run.residual)


def model_residual(loop, times, phase, vctrl, **options):
    """The model's residual at the reference edges of a transistor run.

    times are the transistor residual's times, one reference period apart,
    and the model starts at the first of them.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2 or not np.all(np.isfinite(times)):
        raise ModelError("the residual times are missing or not finite")
    steps = np.diff(times) / loop.ref_period
    if np.any(np.abs(steps - 1) > 0.05):
        raise ModelError("the residual times are not one reference period apart")
    return simulate(loop, times.size, phase, vctrl, **options).residual


def step_err_pct(loop, times, transistor, phase, vctrl, **options):
    """Agreement of the model with a transistor residual, as lock.agreement gives it."""
    model = model_residual(loop, times, phase, vctrl, **options)
    return lock.agreement(times, transistor, model)


def lock_time(package, loop, phase, vctrl, cycles=SETTLE_CYCLES, **options):
    """Lock time in seconds from enable: the sequencer's states plus the model's settling from CLOSE."""
    states = rtlparams.sequence_cycles(package) * loop.ref_period
    return states + settle(loop, phase, vctrl, cycles, **options)

