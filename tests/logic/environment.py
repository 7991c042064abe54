"""Testbench of pll_ctrl closed around the oscillator's tuning and a simple loop model.

The oscillator runs at the tuning table's frequency for the driven band and
forced level, and the divider divides it by 16 + p. With the ladder released
and the pump on, the loop is modelled simply: when the chosen band's range over
the five levels holds the channel, the fdiv edge settles toward a fixed offset
after the reference edge, dithered by about the modulator's ±0.85 ns; when it
does not, the oscillator stops at the band's edge and fdiv drifts. Neither the
pump code nor the filter enters this model.
"""

import os
import random
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from muntin import calibration as cal
from muntin import tuningtable as tuning

ROOT = Path(__file__).resolve().parents[2]
PACKAGE = (ROOT / "rtl" / "pll_pkg.sv").read_text()

REF_PERIOD = 10e-9
FDIV_HIGH = 3e-9
LOOP_PULL = 0.2
PHASE_OFFSET = 0.3e-9
DITHER = 0.85e-9


def package_values(prefix, width):
    pattern = rf"\b({prefix}\w+)\s*=\s*{width}'d(\d+)"
    return {name: int(value) for name, value in re.findall(pattern, PACKAGE)}



ADDRESS = {name[len("ADDRESS_"):].lower(): value for name, value in package_values("ADDRESS_", 5).items()}
STATE = {name[len("STATE_"):].lower(): value for name, value in package_values("STATE_", 4).items()}
STATE_NAME = {value: name for name, value in STATE.items()}
MODE = {name[len("MODE_"):].lower(): value for name, value in package_values("MODE_", 3).items()}

# the sequence table, in reference cycles, kept apart from the RTL's package
# so that the bench checks it
CYCLES = {
    "bias": 200,
    "force": 100,
    "bank": 5 * (50 + 400),
    "kvco": 5 * (100 + 1000),
    "close": 600,
    "lock": 512,
}

# The last level's count, its slope term and the division end KVCO eight
# cycles past the table's length, and a state can be entered or left up to four
# cycles off its calibration phase (the band decision's three cycles and the
# state register).
ARITHMETIC_CYCLES = 8
PIPELINE_CYCLES = 4

OUTPUTS = ("b", "c", "sel", "ladder_force", "ladder_en", "pump_en", "en", "p",
           "lock", "err_bank", "err_pump", "err_chan")


def tuning_folder():
    # the committed tables, unless a run while designing points elsewhere
    return Path(os.environ.get("MUNTIN_TUNING_DIR", tuning.TABLES))


class BenchFailure(AssertionError):
    pass


class Bench:
    def __init__(self, dut, corner="tt", scale=1.0):
        self.dut = dut
        self.tuning = tuning.load(corner, tuning_folder()).scaled(scale)
        self.failures = []
        self.offset = 0.0
        self.slips = 0
        self.dither = random.Random(7)
        self.clean_edge = 0.0
        self.moduli = None
        self.fdiv_rises = None
        self.held_frequency = None
        self.reference = None
        self.trace = []
        self.lock_trace = []

    # set-up

    @classmethod
    async def start(cls, dut, corner="tt", scale=1.0):
        bench = cls(dut, corner, scale)
        dut.rst_n.value = 1
        dut.fdiv.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        bench.start_reference()
        await Timer(2, unit="ns")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        cocotb.start_soon(bench.oscillator())
        cocotb.start_soon(bench.watch_state())
        cocotb.start_soon(bench.watch_lock())
        await bench.reset()
        return bench

    def start_reference(self):
        self.reference = Clock(self.dut.ref_clk, 10, unit="ns")
        self.reference.start()

    async def stop_reference(self, cycles):
        """Stops the reference after a rising edge and lets it return on its grid cycles periods later.

        Returns the times of the last edge before the stop and of the first after it.
        """
        await RisingEdge(self.dut.ref_clk)
        last = self.now()
        await Timer(1, unit="ns")
        self.reference.stop()
        await Timer(4, unit="ns")
        self.dut.ref_clk.value = 0
        await Timer(round(cycles * REF_PERIOD * 1e9) - 5, unit="ns")
        self.reference.start()
        return last, self.now()

    async def reset(self, cycles=10):
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk)
        await Timer(1, unit="ns")
        for name in OUTPUTS:
            value = self.level(getattr(self.dut, name))
            if value is None:
                self.fail(f"{name} is unknown under reset")
        if any(self.level(getattr(self.dut, name)) for name in ("en", "ladder_force", "pump_en", "lock")):
            self.fail("en, force, pump_en or lock is set under reset")
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        self.released = self.now()
        # the register block leaves reset two reference cycles later
        await self.cycles(4)

    # checks

    def fail(self, message):
        self.failures.append(f"{self.now() * 1e6:.3f} us: {message}")
        self.dut._log.error(message)

    def check(self, condition, message):
        if not condition:
            self.fail(message)
        return condition

    def finish(self):
        if self.failures:
            raise BenchFailure("; ".join(self.failures))

    @staticmethod
    def level(handle):
        text = str(handle.value)
        if set(text) - {"0", "1"}:
            return None
        return int(text, 2)

    def now(self):
        return get_sim_time("ps") * 1e-12

    def pins(self):
        return {name: self.level(getattr(self.dut, name)) for name in OUTPUTS}

    # oscillator, divider and loop

    def channel(self):
        return self.level(self.dut.registers.channel) / 2**cal.FRACTION_BITS

    def next_edge(self, pins):
        """Time of the next fdiv rising edge after the last one."""
        if None in pins.values():
            self.fail(f"unknown control pin {pins}")
            return None
        if not pins["en"]:
            self.held_frequency = None
            return None
        band = pins["b"]
        if pins["ladder_force"]:
            self.held_frequency = None
            if pins["sel"] not in (1, 2, 4, 8, 16):
                self.fail(f"sel {pins['sel']:05b} is not one tap while forcing")
                return None
            frequency = self.tuning.frequency(band, pins["sel"].bit_length() - 1)
        elif pins["pump_en"]:
            channel = self.channel()
            needed = channel * cal.REF_HZ
            reached = tuning.loop_frequency(self.tuning, band, needed)
            self.held_frequency = reached * (1 + self.offset)
            if reached == needed and not self.offset:
                error = (self.clean_edge - PHASE_OFFSET + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
                self.clean_edge += REF_PERIOD - LOOP_PULL * error + REF_PERIOD * self.take_slip()
                return self.clean_edge + self.dither.uniform(-DITHER, DITHER)
            self.clean_edge += channel / (reached * (1 + self.offset)) + REF_PERIOD * self.take_slip()
            return self.clean_edge
        elif self.held_frequency:
            # holdover: the pump is off and vctrl holds on C1
            self.clean_edge += self.channel() / self.held_frequency
            return self.clean_edge
        else:
            # bias starting, ladder not yet forced: the oscillator sits near mid-level
            frequency = self.tuning.frequency(band, cal.MID_LEVEL)
        self.clean_edge += (16 + pins["p"]) / frequency
        return self.clean_edge

    def take_slip(self):
        if self.slips:
            self.slips -= 1
            return 1
        return 0

    async def oscillator(self):
        dut = self.dut
        self.clean_edge = self.now()
        while True:
            pins = self.pins()
            edge = self.next_edge(pins)
            if edge is None:
                await Timer(10, unit="ns")
                self.clean_edge = self.now()
                continue
            wait = round((edge - self.now()) * 1e12)
            if wait > 0:
                await Timer(wait, unit="ps")
            if self.moduli is not None and pins["p"] is not None:
                p = self.level(dut.p)
                self.moduli.append(None if p is None else 16 + p)
            if self.fdiv_rises is not None:
                self.fdiv_rises.append(self.now())
            dut.fdiv.value = 1
            await Timer(round(FDIV_HIGH * 1e12), unit="ps")
            dut.fdiv.value = 0

    async def watch_state(self):
        handle = self.dut.sequencing.state
        while True:
            self.trace.append((self.now(), STATE_NAME.get(self.level(handle), "unknown")))
            await handle.value_change

    async def watch_word(self, changes):
        """Times at which the modulator's channel inputs change."""
        modulator = self.dut.modulator
        while True:
            await First(modulator.n_int.value_change, modulator.frac.value_change)
            changes.append(self.now())

    async def watch(self, handle, changes):
        """Times and values of a signal's changes."""
        while True:
            await handle.value_change
            changes.append((self.now(), self.level(handle)))

    async def watch_lock(self):
        while True:
            await self.dut.lock.value_change
            self.lock_trace.append((self.now(), self.level(self.dut.lock)))

    # register port

    async def write(self, name, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = ADDRESS[name]
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        dut.reg_write.value = 0

    async def write_on_edge(self, name, data, edge):
        """A write taken by the rising edge at time edge; returns whether a commit is applied there."""
        dut = self.dut
        if edge - self.now() < REF_PERIOD:
            self.fail(f"write of {name} asked for {edge * 1e6:.3f} us, too late")
            return None
        while edge - self.now() > REF_PERIOD / 2 + 1e-12:
            await FallingEdge(dut.ref_clk)
        dut.reg_address.value = ADDRESS[name]
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await Timer(1, unit="ns")
        applied = self.level(dut.registers.commit)
        await RisingEdge(dut.ref_clk)
        self.check(abs(self.now() - edge) < 1e-12, f"write of {name} taken at {self.now() * 1e6:.4f} us, "
                                                   f"not {edge * 1e6:.4f} us")
        await Timer(1, unit="ns")
        dut.reg_write.value = 0
        return applied

    async def read(self, name, index=0):
        # the read-back is registered, so the data follows the address by one edge
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_address.value = ADDRESS[name] + index
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        value = self.level(dut.reg_read_data)
        if value is None:
            self.fail(f"read-back of {name} is unknown")
            return 0
        return value

    async def status(self):
        value = await self.read("status")
        return {
            "lock": value & 1,
            "err_bank": value >> 1 & 1,
            "err_pump": value >> 2 & 1,
            "err_chan": value >> 3 & 1,
            "state": STATE_NAME.get(value >> 8 & 15, "unknown"),
        }

    async def set_channel(self, channel, order="integer first", commit=True):
        word = cal.channel_word(channel)
        integer, fraction = word >> cal.FRACTION_BITS, word & (2**cal.FRACTION_BITS - 1)
        writes = [("integer", integer), ("fraction", fraction)]
        if order != "integer first":
            writes.reverse()
        for name, value in writes:
            await self.write(name, value)
        if commit:
            await self.write("commit", 1)

    async def set_mode(self, name):
        await self.write("mode", MODE[name])

    # waiting

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, states, limit, what=None):
        """Polls the status register until the state is one of states."""
        states = {states} if isinstance(states, str) else set(states)
        waited = 0
        while waited < limit:
            status = await self.status()
            if status["state"] in states:
                return status
            await self.cycles(15)
            waited += 16
        self.fail(f"no {what or '/'.join(sorted(states))} within {limit} cycles")
        return await self.status()

    async def wait_lock(self, limit=None):
        limit = limit or sum(CYCLES.values()) + 2000
        waited = 0
        while waited < limit:
            if self.level(self.dut.lock):
                return True
            await self.cycles(16)
            waited += 16
        self.fail(f"no lock within {limit} cycles, state trace {self.states_since(0)}")
        return False

    def states_since(self, start):
        return [name for time, name in self.trace if time >= start]

    # calibration against the Python copy

    async def measured(self):
        steps = []
        for index in range(cal.BANK_STEPS):
            value = await self.read("bank_step", index)
            steps.append((value >> 16 & 15, value & 0xFFFF))
        levels = [await self.read("level_count", index) & 0xFFFF for index in range(cal.LEVELS)]
        result = await self.read("result")
        return steps, levels, result & 15, result >> 8 & 31

    async def check_calibration(self, channel, gain=cal.GAIN_WORD, zone=cal.ZONE_HALF_WIDTH, corner_counts=True):
        """Band and code against muntin.calibration fed the counts that the RTL measured."""
        steps, levels, band, code = await self.measured()
        status = await self.status()
        replay = iter(steps)

        def count(step_band, level, cycles):
            if cycles == cal.BANK_CYCLES:
                measured_band, value = next(replay)
                self.check(measured_band == step_band,
                           f"band search measured band {measured_band} where the copy measures {step_band}")
                return value
            return levels[level]

        flag = None
        try:
            expected = cal.calibrate(count, channel, gain, zone)
        except cal.CalibrationError as error:
            flag = error.flag
            expected = None
        except StopIteration:
            self.fail("the copy asked for more band steps than the RTL measured")
            return None

        if flag:
            self.check(status[flag], f"the copy stops with {flag}, the RTL flags {status}")
        else:
            self.check(not status["err_bank"] and not status["err_pump"],
                       f"the copy calibrates, the RTL flags {status}")
            self.check((band, code) == (expected.band, expected.code),
                       f"RTL band {band} code {code}, copy band {expected.band} code {expected.code}")

        # every count must be the table's frequency over the held divider, to one count
        if corner_counts:
            for step_band, value in steps:
                self.check_count(step_band, cal.MID_LEVEL, cal.BANK_CYCLES, value)
            if not flag or flag == "err_pump":
                for level, value in enumerate(levels):
                    self.check_count(band, level, cal.LEVEL_CYCLES, value)
        return expected, flag

    def check_count(self, band, level, cycles, value):
        ideal = cal.count_of(self.tuning.frequency(band, level), cycles)
        self.check(ideal <= value <= ideal + 1,
                   f"band {band} level {level} counted {value}, table gives {ideal}")

    def check_durations(self, start):
        """State lengths from the trace against the sequence table."""
        trace = [(time, name) for time, name in self.trace if time >= start]
        spans = {}
        for (begin, name), (end, _) in zip(trace, trace[1:]):
            spans.setdefault(name, round((end - begin) / REF_PERIOD))
        self.dut._log.info(f"state lengths in reference cycles: {spans}")
        for name in ("bias", "force", "bank", "close"):
            if name in spans:
                self.check(abs(spans[name] - CYCLES[name]) <= PIPELINE_CYCLES,
                           f"{name} lasted {spans[name]} cycles against {CYCLES[name]}")
            else:
                self.fail(f"state {name} never ran after {start * 1e6:.2f} us: {[name for _, name in trace]}")
        if "kvco" in spans:
            self.check(CYCLES["kvco"] - PIPELINE_CYCLES <= spans["kvco"] <= CYCLES["kvco"] + ARITHMETIC_CYCLES,
                       f"kvco lasted {spans['kvco']} cycles against {CYCLES['kvco']}")
        rises = [time for time, value in self.lock_trace if value and time >= start]
        entered = [time for time, name in trace if name == "lock"]
        if rises and entered:
            wait = round((rises[0] - entered[0]) / REF_PERIOD)
            self.dut._log.info(f"lock {round((rises[0] - start) / REF_PERIOD)} cycles after the start")
            self.check(CYCLES["lock"] <= wait <= CYCLES["lock"] + 3,
                       f"lock came {wait} cycles into the lock state against {CYCLES['lock']}")

    def check_closed_pins(self, band, code):
        pins = self.pins()
        expected = {"ladder_force": 0, "ladder_en": 0, "sel": 0, "pump_en": 1, "en": 1, "b": band, "c": code}
        wrong = {name: pins[name] for name, value in expected.items() if pins[name] != value}
        self.check(not wrong, f"closed-loop pins {wrong} against {expected}")

    def check_error_pins(self):
        pins = self.pins()
        expected = {"ladder_force": 1, "ladder_en": 1, "sel": 1 << cal.MID_LEVEL, "pump_en": 0, "en": 1}
        wrong = {name: pins[name] for name, value in expected.items() if pins[name] != value}
        self.check(not wrong, f"error pins {wrong} against {expected}")

    async def check_moduli(self, channel, cycles=2000, exact=False):
        self.moduli = []
        await self.cycles(cycles)
        moduli, self.moduli = self.moduli, None
        if not self.check(len(moduli) > cycles // 2, f"only {len(moduli)} fdiv edges in {cycles} cycles"):
            return
        mean = sum(moduli) / len(moduli)
        self.check(abs(mean - channel) < 0.003, f"mean modulus {mean:.4f} against channel {channel}")
        self.check(16 <= min(moduli) and max(moduli) <= 31, f"moduli {min(moduli)} to {max(moduli)}")
        if exact:
            self.check(set(moduli) == {round(channel)}, f"integer mode moduli {sorted(set(moduli))}")
