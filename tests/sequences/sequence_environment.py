"""Testbench of pll_ctrl closed around the loop model of a corner's loop table.

The bench drives ref_clk and fdiv itself: every reference and divider edge
is an edge of muntin.seqloop, which reads the control pins after each edge.
"""

import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from environment import STATE_NAME, Bench
from muntin import calibration as cal
from muntin import looptable, seqloop

REF_PERIOD = seqloop.REF_PERIOD
FDIV_HIGH = 2e-9
LOOP_PINS = ("en", "b", "c", "sel", "ladder_force", "pump_en", "p")
TRACE_HEADER = "time_us,state,vctrl_v,frequency_ghz"
RECORDS = "case_records.jsonl"


def loop_folder():
    return Path(os.environ.get("MUNTIN_LOOP_DIR", looptable.TABLES))


def output_folder():
    return Path(os.environ.get("SEQUENCE_DIR", Path.cwd()))


def channel_value(channel):
    return cal.channel_word(channel) / 2**cal.FRACTION_BITS


class SequenceBench(Bench):
    def __init__(self, dut, corner="tt", scale=1.0):
        super().__init__(dut, corner, scale)
        self.corner = corner
        self.table = looptable.load(corner, loop_folder())
        self.tuning = self.table.tuning
        self.loop = seqloop.SequenceLoop(self.table)
        self.gap = None
        self.edge_states = []
        self.events = []
        self.notes = []
        self.case_start = 0.0
        self.last_rise = None
        self.pump_trace = []
        self.readings = {}

    # reference and divider

    def start_reference(self):
        self.dut.ref_clk.value = 0

    def next_rise(self, time):
        if self.gap:
            while self.gap[0] <= time < self.gap[1]:
                time += REF_PERIOD
        return time

    async def until(self, time):
        # a second event in the same picosecond is moved to the next, since the
        # read-only phase of this one is over
        wait = max(round(time * 1e12) - get_sim_time("ps"), 1)
        await Timer(wait, unit="ps")

    async def oscillator(self):
        dut, model = self.dut, self.loop
        model.advance(self.now())
        rise = (math.floor(self.now() / REF_PERIOD) + 1) * REF_PERIOD
        fall = fdiv_fall = None
        self.sync_pins(self.now())
        while True:
            rise = self.next_rise(rise)
            time, kind = min((event for event in ((rise, "rise"), (fall, "fall"), (fdiv_fall, "fdiv_fall"))
                              if event[0] is not None))
            if fdiv_fall is None:
                edge = model.next_fdiv(time)
                if edge is not None and edge < time:
                    time, kind = edge, "fdiv"
            await self.until(time)

            # a rise already scheduled when the reference was stopped is dropped
            if kind == "rise" and self.next_rise(time) != time:
                rise = self.next_rise(time)
                continue
            if kind == "rise":
                self.last_rise = time
                model.reference_edge(time)
                dut.ref_clk.value = 1
                rise, fall = time + REF_PERIOD, time + REF_PERIOD / 2
            elif kind == "fall":
                dut.ref_clk.value = 0
                fall = None
            elif kind == "fdiv":
                if self.moduli is not None:
                    self.moduli.append(model.modulus)
                if self.fdiv_rises is not None:
                    self.fdiv_rises.append(time)
                model.fdiv_edge(time)
                dut.fdiv.value = 1
                fdiv_fall = time + FDIV_HIGH
            else:
                dut.fdiv.value = 0
                fdiv_fall = None

            await ReadOnly()
            self.sync_pins(time)
            if kind == "rise":
                self.edge_states.append(STATE_NAME.get(self.level(dut.sequencing.state), "unknown"))

    def sync_pins(self, time):
        levels = {name: self.level(getattr(self.dut, name)) for name in LOOP_PINS}
        if None in levels.values():
            self.fail(f"unknown loop pin {levels}")
            return
        pins = seqloop.Pins(**levels)
        if pins != self.loop.pins:
            self.loop.advance(time)
            self.loop.set_pins(pins)

    def stop_reference(self, duration):
        """No reference edge from now for duration; ref_clk stays low. Returns the time of the first edge back."""
        start = self.now()
        self.gap = (start, start + duration)
        return self.next_rise((math.floor(start / REF_PERIOD) + 1) * REF_PERIOD)

    async def watch_pump(self):
        while True:
            self.pump_trace.append((self.now(), self.level(self.dut.pump_en)))
            await self.dut.pump_en.value_change

    async def wait_until(self, time):
        wait = round(time * 1e12) - get_sim_time("ps")
        if wait > 0:
            await Timer(wait, unit="ps")

    async def frequency_at(self, time):
        """The loop model's oscillator frequency at a time to come."""
        await self.wait_until(time)
        self.loop.advance(self.now())
        return self.now(), self.loop.frequency()

    # events and judgement

    def mark(self, name, time=None):
        time = self.now() if time is None else time
        self.events.append((name, time))
        self.dut._log.info(f"{name} at {(time - self.case_start) * 1e6:.2f} us")

    def lock_rise_after(self, start):
        rises = [time for time, value in self.lock_trace if value and time >= start]
        return rises[0] if rises else None

    def settled(self, channel):
        record = self.loop.record
        return seqloop.settled(record.times, record.cycles, channel_value(channel))

    async def locked(self, channel, limit, event="lock"):
        """Waits for the lock pin and judges the model's residual there; marks the event when both hold."""
        start = self.now()
        if not await self.wait_lock(limit):
            return None
        when = self.lock_rise_after(start) or self.now()
        settled, excursion = self.settled(channel)
        if not self.check(settled, f"lock pin set, but the model's residual strays {excursion * 1e12:.1f} ps "
                                   f"from its mean over the last {seqloop.SETTLE_WINDOW * 1e6:.0f} us"):
            return None
        record = self.loop.record
        closed = [time for time, name in self.trace if name == "close" and time <= when]
        kept = [index for index, time in enumerate(record.times) if closed and time >= closed[-1]]
        if len(kept) > 1:
            settled = seqloop.settled_from([record.times[index] for index in kept],
                                           [record.cycles[index] for index in kept], channel_value(channel))
            if settled is not None:
                self.mark("settled", settled)
        self.mark(event, when)
        return when

    async def lost(self, since, limit, event="loss"):
        """Waits for the lock pin to fall after a disturbance at since, and marks the fall."""
        waited = 0
        while self.level(self.dut.lock) and waited < limit:
            await self.cycles(1)
            waited += 1
        falls = [time for time, value in self.lock_trace if not value and time >= since]
        if not self.check(falls, f"lock held {limit} cycles after the disturbance"):
            return None
        self.mark(event, falls[0])
        return falls[0]

    def check_moduli_exact(self, moduli, expected):
        self.check(moduli and set(moduli) == {expected}, f"moduli {sorted(set(moduli))} against exactly {expected}")

    def pump_changes(self, start, end):
        """Levels of pump_en from start to end: the level at start, then each change."""
        before = [value for time, value in self.pump_trace if time <= start]
        return before[-1:] + [value for time, value in self.pump_trace if start < time < end]

    async def end_line(self, name, passed):
        status = await self.status()
        pins = self.pins()
        timed = sorted(self.events, key=lambda event: event[1])
        events = ", ".join([f"{event} {(time - self.case_start) * 1e6:.2f} us" for event, time in timed] + self.notes)
        flags = "".join(str(status[flag]) for flag in ("err_bank", "err_pump", "err_chan"))
        line = (f"{name} {self.corner}: {events or 'no event'}; end {status['state']}, lock {status['lock']}, "
                f"flags {flags}, band {pins['b']}, code {pins['c']}, vctrl {self.loop.vctrl:.3f} V"
                f"{'' if passed else ', missed'}")
        self.dut._log.info(line)
        return line

    def write_record(self, name, passed, line, crash):
        record = {"case": name, "corner": self.corner, "passed": passed, "line": line, "crash": crash,
                  "measured": self.readings}
        with open(output_folder() / RECORDS, "a") as handle:
            handle.write(json.dumps(record) + "\n")

    def write_trace(self, path):
        record = self.loop.record
        rows = [TRACE_HEADER]
        for time, state, vctrl, frequency in zip(record.times, self.edge_states, record.vctrl, record.frequency):
            rows.append(f"{(time - self.case_start) * 1e6:.4f},{state},{vctrl:.5f},{frequency / 1e9:.6f}")
        Path(path).write_text("\n".join(rows) + "\n")


async def run_case(dut, name, corner, body, pump_scale=1.0):
    """Starts a bench, runs one sequence, and writes its line and record whether it passed or not.

    An exception in the sequence is a crash of the bench, which the record
    carries apart from the case's own failures.
    """
    bench = await SequenceBench.start(dut, corner)
    cocotb.start_soon(bench.watch_pump())
    bench.loop.pump_scale = pump_scale
    bench.case_start = bench.released
    crash = None
    try:
        await body(bench)
    except Exception as error:
        crash = f"{type(error).__name__}: {error}"
        bench.fail(crash)
    line = await bench.end_line(name, not bench.failures)
    bench.write_record(name, not bench.failures, line, crash)
    bench.finish()
    return bench

