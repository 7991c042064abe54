import cocotb

from environment import CYCLES
from muntin import calibration as cal
from muntin import seqfigures
from sequence_environment import REF_PERIOD, channel_value, output_folder, run_case

LOCK_LIMIT = sum(CYCLES.values()) + 2000
MANUAL_LIMIT = CYCLES["bias"] + CYCLES["force"] + CYCLES["close"] + CYCLES["lock"] + 500
RELOCK_LIMIT = CYCLES["close"] + CYCLES["lock"] + 500
RESTART_LIMIT = 50
MODULI_CYCLES = 1000
HOLD_TIME = 20e-6
CALIBRATION_STATES = ("bias", "force", "bank", "kvco")

# reference loss
STOP_TIME = 25e-6
LOSS_LIMIT = 1.0
HOLDOVER_LIMIT = 0.25
PUMP_OFF_TIME = 0.1e-6


async def lock_at(bench, channel):
    await bench.set_channel(channel)
    return await bench.locked(channel, LOCK_LIMIT)


async def cold_start(bench):
    await lock_at(bench, 23.6)
    bench.readings = {"release_s": bench.released, "lock_s": bench.lock_rise_after(bench.released)}
    closing = [time for time, name in bench.trace if name == "close"]
    record = bench.loop.record
    peak = max((vctrl for time, vctrl in zip(record.times, record.vctrl) if closing and time >= closing[0]),
               default=None)
    if peak is not None:
        bench.notes.append(f"vctrl peaks at {peak:.3f} V in CLOSE")
    expected, _ = await bench.check_calibration(23.6)
    if expected:
        bench.check_closed_pins(expected.band, expected.code)
    bench.check_durations(bench.released)
    await bench.check_moduli(23.6, cycles=MODULI_CYCLES)
    if bench.corner == "tt":
        bench.write_trace(output_folder() / "cold_start_tt.csv")


async def fractional_integer(bench):
    await lock_at(bench, 23.6)
    await bench.check_moduli(23.6, cycles=MODULI_CYCLES)

    # integer mode takes only a whole channel, so 24 is committed first
    changed = bench.now()
    await bench.set_channel(24)
    await bench.set_mode("integer")
    status = await bench.status()
    bench.check(not status["err_chan"], f"integer mode at channel 24 was refused: {status}")
    await bench.lost(changed, RESTART_LIMIT)
    await bench.locked(24, LOCK_LIMIT, "relock")
    bench.moduli = []
    await bench.cycles(MODULI_CYCLES)
    moduli, bench.moduli = bench.moduli, None
    bench.check_moduli_exact(moduli, 24)

    changed = bench.now()
    await bench.set_mode("fractional")
    await bench.set_channel(23.6)
    await bench.lost(changed, RESTART_LIMIT)
    await bench.locked(23.6, LOCK_LIMIT, "relock")
    await bench.check_moduli(23.6, cycles=MODULI_CYCLES)


async def manual(bench):
    point = bench.table.point(23.6)
    await bench.write("manual", point.code << 8 | point.band)
    await bench.set_channel(23.6)
    await bench.set_mode("manual")
    start = bench.now()
    await bench.locked(23.6, MANUAL_LIMIT)
    states = bench.states_since(start)
    bench.check("bank" not in states and "kvco" not in states, f"manual mode ran {states}")
    bench.check_closed_pins(point.band, point.code)


async def self_test(bench):
    hold_level = 4
    await bench.write("hold_level", hold_level)
    await bench.set_channel(23.6)
    await bench.set_mode("self_test")
    await bench.wait_for("hold", sum(CYCLES.values()))
    bench.mark("hold")
    expected, _ = await bench.check_calibration(23.6)
    pins = bench.pins()
    bench.check(pins["ladder_force"] == 1 and pins["sel"] == 1 << hold_level and pins["pump_en"] == 0,
                f"self-test hold pins {pins}")
    if expected:
        bench.check(pins["b"] == expected.band and pins["c"] == expected.code, f"self-test codes {pins}")
    await bench.cycles(200)
    tap = bench.table.vdd * (2 + hold_level) / 8
    bench.check(abs(bench.loop.vctrl - tap) < 1e-9, f"vctrl {bench.loop.vctrl:.4f} V held against the tap {tap:.4f} V")
    wanted = bench.table.tuning.frequency(pins["b"], hold_level)
    bench.check(abs(bench.loop.frequency() - wanted) < 1.0,
                f"held oscillator at {bench.loop.frequency() / 1e9:.6f} GHz against {wanted / 1e9:.6f} GHz")
    status = await bench.status()
    bench.check(status["state"] == "hold" and not status["lock"], f"self-test left the hold: {status}")


async def channel_change(bench):
    await lock_at(bench, 23.1)
    changed = bench.now()
    await bench.set_channel(24.2)
    await bench.lost(changed, RESTART_LIMIT)
    await bench.locked(24.2, LOCK_LIMIT, "relock")
    await bench.check_calibration(24.2)
    await bench.check_moduli(24.2, cycles=2 * MODULI_CYCLES)


async def channel_refused(bench):
    await lock_at(bench, 23.6)
    refused = bench.now()
    await bench.set_channel(24.3)
    bench.mark("refusal")
    status = await bench.status()
    bench.check(status["err_chan"], "channel 24.3 gave no err_chan")
    bench.check(await bench.read("channel") == cal.channel_word(23.6), "channel 24.3 replaced the old channel")
    await bench.cycles(round(HOLD_TIME / REF_PERIOD))
    falls = [time for time, value in bench.lock_trace if not value and time >= refused]
    bench.check(not falls and bench.level(bench.dut.lock) == 1,
                f"lock fell {(falls[0] - refused) * 1e6:.2f} us after the refusal" if falls else "lock is low")
    settled, excursion = bench.settled(23.6)
    bench.check(settled, f"the model's residual strays {excursion * 1e12:.1f} ps after the refusal")
    status = await bench.status()
    bench.check(status["state"] == "lock" and status["err_chan"], f"status after the hold {status}")


async def reference_stop(bench):
    locked = await lock_at(bench, 23.6)
    if not locked:
        return
    held = bench.pins()
    back = bench.stop_reference(STOP_TIME)
    await bench.wait_until(bench.now() + 2 * REF_PERIOD)
    last = bench.last_rise
    bench.mark("stop", last)
    early_falls = [time for time, value in bench.lock_trace if not value and locked <= time < last]
    if early_falls:
        bench.fail(f"lock fell {(last - early_falls[0]) * 1e6:.2f} us before the reference stopped")
    early, early_hz = await bench.frequency_at(last + seqfigures.HOLD_EARLY)
    late, late_hz = await bench.frequency_at(last + seqfigures.HOLD_LATE)
    await bench.wait_until(back)
    bench.mark("return", back)

    # with the reference back, a lock that held through the gap is waited for
    fall = await bench.lost(last, RESTART_LIMIT)
    bench.readings = {"last_edge_s": last, "lock_fall_s": fall, "channel_hz": channel_value(23.6) * cal.REF_HZ,
                      "early_s": early, "early_hz": early_hz, "late_s": late, "late_hz": late_hz}
    record = seqfigures.CaseRecord("reference_stop", bench.corner, True, "", None, bench.readings)
    if fall is not None:
        loss = seqfigures.ref_loss_us(record)
        bench.notes.append(f"lock fell {loss:.3f} us after the last edge")
        bench.check(loss <= LOSS_LIMIT, f"lock fell {loss:.3f} us after the last reference edge")
    for name, hz in (("1 us", early_hz), ("20 us", late_hz)):
        bench.notes.append(f"{name} {(hz / record.measured['channel_hz'] - 1) * 100:+.3f} %")
    holdover = seqfigures.holdover_pct(record)
    bench.check(holdover <= HOLDOVER_LIMIT, f"output {holdover:.3f} % off the channel 1 us after the last edge")

    # pump off through the gap, then a restart at CLOSE with the held codes
    falls = [time for time, value in bench.pump_trace if not value and time >= last]
    if falls:
        bench.notes.append(f"pump off {(falls[0] - last) * 1e9:.0f} ns after the last edge")
    levels = bench.pump_changes(last + PUMP_OFF_TIME, back)
    bench.check(levels == [0], f"pump_en {levels} from {PUMP_OFF_TIME * 1e6:g} us after the last edge to the return")
    relock = await bench.locked(23.6, RELOCK_LIMIT, "relock")
    states = bench.states_since(back)
    bench.check("close" in states and not set(states) & set(CALIBRATION_STATES), f"states after the return {states}")
    if relock:
        trace = bench.loop.record
        peak = max(vctrl for time, vctrl in zip(trace.times, trace.vctrl) if time >= back)
        bench.notes.append(f"regained {(relock - back) * 1e6:.2f} us after the return, vctrl peaks at {peak:.3f} V")
        bench.check_closed_pins(held["b"], held["c"])


async def reference_stop_in_calibration(bench):
    await bench.set_channel(23.6)
    await bench.wait_for("kvco", CYCLES["bias"] + CYCLES["force"] + CYCLES["bank"] + 200)
    await bench.cycles(1500)
    back = bench.stop_reference(STOP_TIME)
    await bench.wait_until(bench.now() + 2 * REF_PERIOD)
    bench.mark("stop", bench.last_rise)
    await bench.wait_until(back)
    bench.mark("return", back)
    await bench.locked(23.6, LOCK_LIMIT, "relock")
    states = bench.states_since(back)
    bench.check(states[:1] == ["bank"] and not {"bias", "force"} & set(states), f"states after the return {states}")
    await bench.check_calibration(23.6)


async def reset_in_calibration(bench):
    await bench.set_channel(23.6)
    await bench.wait_for("kvco", CYCLES["bias"] + CYCLES["force"] + CYCLES["bank"] + 200)
    await bench.cycles(1500)
    bench.mark("reset")
    reset = bench.now()
    await bench.reset(20)
    bench.check(await bench.read("channel") == cal.channel_word(24), "reset kept the written channel")
    await bench.set_channel(23.6)
    await bench.locked(23.6, LOCK_LIMIT, "relock")
    states = [name for name in bench.states_since(reset) if name != "off"]
    bench.check(states[:3] == ["bias", "force", "bank"], f"states after the reset {states}")
    await bench.check_calibration(23.6)


@cocotb.test()
async def cold_start_tt(dut):
    await run_case(dut, "cold_start", "tt", cold_start)


@cocotb.test()
async def cold_start_ss(dut):
    await run_case(dut, "cold_start", "ss", cold_start)


@cocotb.test()
async def cold_start_ff(dut):
    await run_case(dut, "cold_start", "ff", cold_start)


@cocotb.test()
async def fractional_integer_tt(dut):
    await run_case(dut, "fractional_integer", "tt", fractional_integer)


@cocotb.test()
async def fractional_integer_ss(dut):
    await run_case(dut, "fractional_integer", "ss", fractional_integer)


@cocotb.test()
async def fractional_integer_ff(dut):
    await run_case(dut, "fractional_integer", "ff", fractional_integer)


@cocotb.test()
async def manual_tt(dut):
    await run_case(dut, "manual", "tt", manual)


@cocotb.test()
async def manual_ss(dut):
    await run_case(dut, "manual", "ss", manual)


@cocotb.test()
async def manual_ff(dut):
    await run_case(dut, "manual", "ff", manual)


@cocotb.test()
async def self_test_tt(dut):
    await run_case(dut, "self_test", "tt", self_test)


@cocotb.test()
async def self_test_ss(dut):
    await run_case(dut, "self_test", "ss", self_test)


@cocotb.test()
async def self_test_ff(dut):
    await run_case(dut, "self_test", "ff", self_test)


@cocotb.test()
async def channel_change_tt(dut):
    await run_case(dut, "channel_change", "tt", channel_change)


@cocotb.test()
async def channel_change_ss(dut):
    await run_case(dut, "channel_change", "ss", channel_change)


@cocotb.test()
async def channel_change_ff(dut):
    await run_case(dut, "channel_change", "ff", channel_change)


@cocotb.test()
async def channel_refused_tt(dut):
    await run_case(dut, "channel_refused", "tt", channel_refused)


@cocotb.test()
async def channel_refused_ss(dut):
    await run_case(dut, "channel_refused", "ss", channel_refused)


@cocotb.test()
async def channel_refused_ff(dut):
    await run_case(dut, "channel_refused", "ff", channel_refused)


@cocotb.test()
async def reference_stop_tt(dut):
    await run_case(dut, "reference_stop", "tt", reference_stop)


@cocotb.test()
async def reference_stop_ss(dut):
    await run_case(dut, "reference_stop", "ss", reference_stop)


@cocotb.test()
async def reference_stop_ff(dut):
    await run_case(dut, "reference_stop", "ff", reference_stop)


@cocotb.test()
async def reference_stop_in_calibration_tt(dut):
    await run_case(dut, "reference_stop_in_calibration", "tt", reference_stop_in_calibration)


@cocotb.test()
async def reference_stop_in_calibration_ss(dut):
    await run_case(dut, "reference_stop_in_calibration", "ss", reference_stop_in_calibration)


@cocotb.test()
async def reference_stop_in_calibration_ff(dut):
    await run_case(dut, "reference_stop_in_calibration", "ff", reference_stop_in_calibration)


@cocotb.test()
async def reset_in_calibration_tt(dut):
    await run_case(dut, "reset_in_calibration", "tt", reset_in_calibration)


@cocotb.test()
async def reset_in_calibration_ss(dut):
    await run_case(dut, "reset_in_calibration", "ss", reset_in_calibration)


@cocotb.test()
async def reset_in_calibration_ff(dut):
    await run_case(dut, "reset_in_calibration", "ff", reset_in_calibration)
