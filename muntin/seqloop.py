"""The loop around pll_ctrl, run edge by edge from its pins: ladder, PFD, pump, filter, oscillator and divider.

The filter is propagated exactly between edges with the phase-domain model's
matrices, the oscillator's frequency follows vctrl through the band's five
ladder levels, and the divider's edge falls after 16 + p oscillator periods.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from muntin import channels, loopmodel, phasedomain
from muntin import calibration as cal

REF_PERIOD = 1 / cal.REF_HZ
MODULUS_OFFSET = 16
# the filter's varactor load is taken again when vctrl has moved this far
LOAD_STEP = 0.02
EDGE_ITERATIONS = 6
EDGE_TOLERANCE = 1e-9
SETTLE_WINDOW = 2e-6
SETTLE_BAND = 100e-12


class LoopError(Exception):
    pass


@dataclass
class Pins:
    en: int = 0
    b: int = 0
    c: int = 0
    sel: int = 0
    ladder_force: int = 0
    pump_en: int = 0
    p: int = 0


@dataclass
class Record:
    """One row a reference edge (time, the oscillator's whole cycle count, vctrl and frequency),
    and the phase detector's error, fdiv late positive, each time that it clears."""

    times: list = field(default_factory=list)
    cycles: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    frequency: list = field(default_factory=list)
    errors: list = field(default_factory=list)


class SequenceLoop:
    """The analog loop as pll_ctrl's pins drive it.

    pump_scale multiplies the pump's current (0 for a dead pump, -1 for UP
    and DN swapped). The pump's output cannot leave 0 to vdd, so every
    filter node is clipped to that range after each step.
    """

    def __init__(self, table, pump_scale=1.0, start_vctrl=0.0):
        self.table = table
        self.vdd = table.vdd
        self.levels = channels.level_voltages(self.vdd)
        self.pump_scale = float(pump_scale)
        self.pins = Pins()
        self.time = 0.0
        self.phase = 0.0
        self.cycles = 0.0
        self.modulus = MODULUS_OFFSET
        self.up = self.down = False
        self.up_time = self.down_time = 0.0
        self.record = Record()
        self._propagate = None
        self._load_vctrl = None
        self._size = None
        self._nodes = None
        self._version = 0
        self._memo = (None, None)
        self._take_load(start_vctrl)
        self._nodes = np.full(self._size, float(start_vctrl))

    # filter

    def _take_load(self, vctrl):
        low, high = min(self.table.loads.voltages), max(self.table.loads.voltages)
        held = min(max(vctrl, low), high)
        filter_ = self.table.filter_at(self.pins.b, held)
        # the pump current enters in amperes, so the loop's own Icp, Kvco and N only scale the matrix
        loop = channels.loop_at(filter_, 1e-4, 1e8, 24.0)
        self._propagate = loopmodel._Propagator(loop)
        self._size = self._propagate.size
        self._load_vctrl = vctrl
        self._version += 1
        if "vctrl" not in self._propagate.nodes:
            raise LoopError("the filter has no vctrl node of its own")
        self._vctrl_index = self._propagate.nodes.index("vctrl")

    def _state(self, nodes):
        return np.append(nodes, 0.0)

    def _step(self, nodes, duration, current):
        if duration <= 0 or (current == 0 and np.ptp(nodes) == 0):
            return nodes
        moved = self._propagate(self._state(nodes), duration, current)[:self._size]
        return np.clip(moved, 0.0, self.vdd)

    @property
    def vctrl(self):
        return float(self._nodes[self._vctrl_index])

    def current(self):
        if not (self.pins.en and self.pins.pump_en) or self.pins.ladder_force or self.up == self.down:
            return 0.0
        icp = self.table.currents[self.pins.c] * self.pump_scale
        return icp if self.up else -icp

    # oscillator

    def frequency(self, vctrl=None):
        voltages = self.vctrl if vctrl is None else vctrl
        band = [self.table.tuning.frequency(self.pins.b, level) for level in range(cal.LEVELS)]
        values = phasedomain.frequency(self.levels, band, voltages)
        return float(values) if np.ndim(values) == 0 else values

    def _span(self, duration):
        """Nodes and oscillator cycles after a duration at the present inputs, by Simpson's rule."""
        if duration <= 0:
            return self._nodes, 0.0
        current = self.current()
        key = (self.time, duration, current, self._version)
        if key == self._memo[0]:
            return self._memo[1]
        if current == 0 and np.ptp(self._nodes) == 0:
            result = self._nodes, duration * self.frequency()
        else:
            middle = self._step(self._nodes, duration / 2, current)
            end = self._step(self._nodes, duration, current)
            index = self._vctrl_index
            start, centre, final = self.frequency([self.vctrl, middle[index], end[index]])
            result = end, duration / 6 * (start + 4 * centre + final)
        self._memo = (key, result)
        return result

    def advance(self, time):
        """Runs to time, with no divider edge on the way."""
        duration = time - self.time
        if duration < -1e-15:
            raise LoopError(f"time runs back from {self.time:.4e} to {time:.4e} s")
        if duration > 0 and self.pins.en:
            self._nodes, counted = self._span(duration)
            self._version += 1
            self.phase += counted
            self.cycles += counted
        self.time = max(time, self.time)
        if abs(self.vctrl - self._load_vctrl) > LOAD_STEP:
            self._take_load(self.vctrl)

    def next_fdiv(self, limit):
        """Time of the next divider edge if it falls before limit, else None."""
        if not self.pins.en:
            return None
        wanted = self.modulus - self.phase
        if wanted <= 0:
            return self.time
        _, counted = self._span(limit - self.time)
        if counted < wanted:
            return None
        # Newton on the cycle count, from the frequency at the start
        edge = self.time + wanted / self.frequency()
        for _ in range(EDGE_ITERATIONS):
            edge = min(max(edge, self.time), limit)
            nodes, counted = self._span(edge - self.time)
            miss = wanted - counted
            edge += miss / self.frequency(nodes[self._vctrl_index])
            if abs(miss) < EDGE_TOLERANCE:
                break
        return min(max(edge, self.time), limit)

    # edges and pins

    def fdiv_edge(self, time):
        self.advance(time)
        self.phase -= self.modulus
        self.down, self.down_time = True, time
        self._reset_pfd()

    def reference_edge(self, time):
        self.advance(time)
        self.up, self.up_time = True, time
        self._reset_pfd()
        self.record.times.append(self.time)
        self.record.cycles.append(self.cycles)
        self.record.vctrl.append(self.vctrl)
        self.record.frequency.append(self.frequency() if self.pins.en else 0.0)

    def _reset_pfd(self):
        if self.up and self.down:
            self.up = self.down = False
            self.record.errors.append(self.down_time - self.up_time)

    def set_pins(self, pins):
        """New pin levels, taken at the present time; p sets the divider's next modulus."""
        if pins.ladder_force and pins.sel not in (1, 2, 4, 8, 16):
            raise LoopError(f"sel {pins.sel:05b} is not one ladder tap while forcing")
        if not 0 <= pins.b < 2**cal.BANK_BITS or not 0 <= pins.c <= cal.CODE_MAX or not 0 <= pins.p <= 15:
            raise LoopError(f"pins out of range: {pins}")
        self.pins = pins
        self._version += 1
        if not pins.en:
            self.up = self.down = False
            self.phase = 0.0
        if pins.ladder_force and pins.en:
            tap = self.vdd * (2 + pins.sel.bit_length() - 1) / 8
            self._nodes = np.full(self._size, tap)
            self._version += 1
        if abs(self.vctrl - self._load_vctrl) > LOAD_STEP:
            self._take_load(self.vctrl)
        self.modulus = MODULUS_OFFSET + pins.p


# judging the record

def residual(times, cycles, channel):
    """The oscillator's phase against channel times the reference, in seconds, the divider's quantisation left out."""
    times = np.asarray(times, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if times.shape != cycles.shape or times.size < 2:
        raise LoopError("the residual needs equal time and cycle records of two or more edges")
    return cycles / (channel * cal.REF_HZ) - times


def settled(times, cycles, channel, window=SETTLE_WINDOW, band=SETTLE_BAND):
    """Whether the residual stays within band of its mean over the last window, and its largest excursion."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        return False, math.inf
    last = times >= times[-1] - window
    spacing = np.diff(times[last])
    if times[-1] - times[0] < window or spacing.size == 0 or np.max(spacing) > 1.5 * REF_PERIOD:
        return False, math.inf
    values = residual(times[last], np.asarray(cycles, dtype=float)[last], channel)
    excursion = float(np.max(np.abs(values - values.mean())))
    return excursion <= band, excursion


def settled_from(times, cycles, channel, band=SETTLE_BAND, window=SETTLE_WINDOW):
    """First reference edge from which the residual stays within band of its mean over the last window."""
    times = np.asarray(times, dtype=float)
    values = residual(times, cycles, channel)
    final = values[times >= times[-1] - window].mean()
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size and outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1] if outside.size else times[0])


def settle_time(times, cycles, channel):
    """Time from which the residual stays within the lock band of its final mean, by the model's own rule."""
    return loopmodel.settle_time(times, residual(times, cycles, channel))


# a closed run without the logic

def run_closed(loop, channel, cycles, band, code, moduli=None, start=None):
    """The loop released from mid-level at a band and code, a reference edge every period.

    moduli is the divider's sequence (an integer channel's own by default).
    Returns the loop with its record, which starts at the release.
    """
    mid = 1 << cal.MID_LEVEL
    start = loop.time if start is None else start
    loop.set_pins(Pins(en=1, b=band, c=code, sel=mid, ladder_force=1, p=0))
    loop.set_pins(Pins(en=1, b=band, c=code, pump_en=1, p=0))
    sequence = iter(moduli) if moduli is not None else None

    def next_p():
        modulus = next(sequence) if sequence is not None else round(channel)
        return int(modulus) - MODULUS_OFFSET

    loop.set_pins(Pins(en=1, b=band, c=code, pump_en=1, p=next_p()))
    for k in range(cycles):
        edge_time = start + (k + 1) * REF_PERIOD
        while True:
            edge = loop.next_fdiv(edge_time)
            if edge is None or edge >= edge_time:
                break
            loop.fdiv_edge(edge)
            loop.set_pins(Pins(en=1, b=band, c=code, pump_en=1, p=next_p()))
        loop.reference_edge(edge_time)
    return loop
