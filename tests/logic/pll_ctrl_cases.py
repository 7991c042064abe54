import cocotb

from environment import CYCLES, PIPELINE_CYCLES, Bench, tuning_folder
from muntin import calibration as cal
from muntin import tuningtable as tuning


LOCK_LIMIT = sum(CYCLES.values()) + 2000


async def calibrate_and_lock(bench, channel, corner_counts=True):
    start = bench.released
    await bench.wait_lock(LOCK_LIMIT)
    expected, flag = await bench.check_calibration(channel, corner_counts=corner_counts)
    bench.check_durations(start)
    if expected:
        bench.check_closed_pins(expected.band, expected.code)
    return expected


async def channel_case(dut, corner, channel):
    bench = await Bench.start(dut, corner)
    await bench.set_channel(channel)
    await calibrate_and_lock(bench, channel)
    await bench.check_moduli(channel)
    bench.finish()


@cocotb.test()
async def calibration_tt(dut):
    await channel_case(dut, "tt", 23.6)


@cocotb.test()
async def calibration_ss(dut):
    await channel_case(dut, "ss", 23.6)


@cocotb.test()
async def calibration_ff(dut):
    await channel_case(dut, "ff", 23.6)


@cocotb.test()
async def channel_lowest(dut):
    await channel_case(dut, "tt", 23.1)


@cocotb.test()
async def channel_highest(dut):
    await channel_case(dut, "tt", 24.2)


def table_scale(corner, band, channel, margin):
    """Scale that puts a band's mid-level frequency a margin above the channel."""
    tuned = tuning.load(corner, tuning_folder())
    return channel * cal.REF_HZ * margin / tuned.frequency(band, cal.MID_LEVEL)


def fastest(corner):
    tuned = tuning.load(corner, tuning_folder())
    return max(tuned.frequencies.values())


def ideal_calibration(bench, channel):
    return cal.calibrate(lambda band, level, cycles: cal.count_of(bench.tuning.frequency(band, level), cycles),
                         channel)


@cocotb.test()
async def no_band_fits(dut):
    # every band of this oscillator runs below 90 % of the channel
    bench = await Bench.start(dut, "tt", scale=0.9 * 23.6 * cal.REF_HZ / fastest("tt"))
    await bench.set_channel(23.6)
    status = await bench.wait_for("error", CYCLES["bias"] + CYCLES["force"] + CYCLES["bank"] + 200)
    bench.check(status["err_bank"] and not status["err_pump"], f"status {status}")
    expected, flag = await bench.check_calibration(23.6)
    bench.check(flag == "err_bank", f"the copy gives {flag or 'a result'} on the RTL's counts")
    bench.check_error_pins()
    await bench.cycles(500)
    bench.check((await bench.status())["state"] == "error", "the error state was left without a write")
    bench.finish()


@cocotb.test()
async def pump_code_saturates(dut):
    # a gain register that asks for about 60 units of pump current at the table's slope
    bench = await Bench.start(dut, "tt")
    gain = min(round(60 * ideal_calibration(bench, 23.6).slope / 23.6 * 2**cal.GAIN_FRACTION_BITS), 2**16 - 1)
    await bench.write("gain", gain)
    await bench.set_channel(23.6)
    status = await bench.wait_for("error", sum(CYCLES.values()))
    bench.check(status["err_pump"] and not status["err_bank"], f"status {status}")
    expected, flag = await bench.check_calibration(23.6, gain=gain)
    bench.check(flag == "err_pump", f"the copy gives {flag or 'a result'} on the RTL's counts")
    bench.check_error_pins()
    bench.finish()


@cocotb.test()
async def channel_out_of_range(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    await calibrate_and_lock(bench, 23.6)
    kept = cal.channel_word(23.6)
    for channel in (24.3, 23.0, 28.3):
        await bench.set_channel(channel)
        status = await bench.status()
        bench.check(status["err_chan"], f"channel {channel} gave no err_chan")
        bench.check(await bench.read("channel") == kept, f"channel {channel} replaced the old channel")
        await bench.cycles(100)
        status = await bench.status()
        bench.check(status["state"] == "lock" and status["lock"], f"channel {channel} disturbed the loop: {status}")
    await bench.set_channel(23.7)
    status = await bench.status()
    bench.check(not status["err_chan"], "a legal channel left err_chan set")
    await bench.wait_for("bank", 50)
    bench.released = bench.now()
    await bench.wait_lock(LOCK_LIMIT)
    await bench.check_calibration(23.7)
    bench.finish()


@cocotb.test()
async def integer_mode_fraction(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    await bench.set_mode("integer")
    status = await bench.status()
    bench.check(status["err_chan"], "integer mode was taken with a fractional channel")
    bench.check(await bench.read("mode") == 1, "the mode changed although it was refused")

    # the mode is changed during the band search, which must start over from BIAS
    await bench.set_channel(24)
    await bench.wait_for("bank", CYCLES["bias"] + CYCLES["force"] + 100)
    bench.released = bench.now()
    await bench.set_mode("integer")
    status = await bench.status()
    bench.check(not status["err_chan"], f"integer mode with channel 24 was refused: {status}")
    await calibrate_and_lock(bench, 24)
    await bench.check_moduli(24, exact=True)

    await bench.set_channel(23.5)
    status = await bench.status()
    bench.check(status["err_chan"], "a fractional channel was taken in integer mode")
    bench.check(await bench.read("channel") == cal.channel_word(24), "the refused channel replaced 24")
    bench.check(status["state"] == "lock", f"the refused channel restarted the loop: {status}")
    bench.finish()


@cocotb.test()
async def frequency_offset_after_lock(dut):
    # 0.5 % moves the phase count by 2 in about 400 cycles
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    await calibrate_and_lock(bench, 23.6)
    await bench.cycles(1000)
    bench.check(bench.level(dut.lock) == 1, "lock fell on a dithered but settled loop")
    bench.offset = 0.005
    disturbed = bench.now()
    status = await bench.wait_for("bank", 800, "restart at BANK")
    bench.check(not status["lock"], "lock stayed set after the restart")
    drops = [time for time, value in bench.lock_trace if time > disturbed and not value]
    bench.check(drops and (drops[0] - disturbed) / 10e-9 < 700,
                f"lock fell {(drops[0] - disturbed) / 10e-9 if drops else 'never'} cycles after the offset")
    bench.offset = 0.0
    bench.released = bench.now()
    await bench.wait_lock(LOCK_LIMIT)
    await bench.check_calibration(23.6)
    bench.finish()


@cocotb.test()
async def cycle_slip(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    await calibrate_and_lock(bench, 23.6)
    await bench.cycles(200)
    bench.slips = 1
    await bench.cycles(100)
    bench.slips = 1
    slipped = bench.now()
    await bench.cycles(20)
    bench.check(bench.level(dut.lock) == 0, "lock survived two slipped cycles")
    bench.check("bank" in bench.states_since(slipped - 1.1e-6), f"states after the slips {bench.states_since(slipped - 1.1e-6)}")
    bench.released = bench.now()
    await bench.wait_lock(LOCK_LIMIT)
    bench.finish()


@cocotb.test()
async def manual_restart_to_close(dut):
    bench = await Bench.start(dut, "tt")
    ideal = ideal_calibration(bench, 23.6)
    await bench.write("manual", ideal.code << 8 | ideal.band)
    await bench.set_channel(23.6)
    await bench.set_mode("manual")
    start = bench.now()
    await bench.wait_lock(CYCLES["bias"] + CYCLES["force"] + CYCLES["close"] + CYCLES["lock"] + 500)
    bench.check_closed_pins(ideal.band, ideal.code)
    bench.slips = 2
    slipped = bench.now()
    await bench.wait_for("close", 100, "restart at CLOSE")
    bench.check(bench.level(dut.b) == ideal.band and bench.level(dut.c) == ideal.code,
                f"manual restart drives band {bench.level(dut.b)} code {bench.level(dut.c)}")
    await bench.wait_lock(CYCLES["close"] + CYCLES["lock"] + 200)
    states = bench.states_since(start)
    bench.check("bank" not in states and "kvco" not in states, f"manual mode ran {states}")
    bench.check("close" in bench.states_since(slipped), "no restart after the slips")
    bench.check_closed_pins(ideal.band, ideal.code)
    bench.finish()


@cocotb.test()
async def manual_channel_change_locked(dut):
    # 23.9 to 24.1 takes the integer from 10111 to 11000 with the loop closed, so
    # a word mixed of the two would divide by up to 31
    bench = await Bench.start(dut, "tt")
    ideal = ideal_calibration(bench, 24.0)
    low, high = bench.tuning.span(ideal.band)
    bench.check(low < 23.9 * cal.REF_HZ and 24.1 * cal.REF_HZ < high,
                f"band {ideal.band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz, not both channels")
    await bench.write("manual", ideal.code << 8 | ideal.band)
    await bench.set_channel(23.9)
    await bench.set_mode("manual")
    await bench.wait_lock(CYCLES["bias"] + CYCLES["force"] + CYCLES["close"] + CYCLES["lock"] + 500)

    changes = []
    watcher = cocotb.start_soon(bench.watch_word(changes))
    bench.moduli, bench.fdiv_rises = [], []
    await bench.set_channel(24.1, commit=False)
    committed = bench.now()
    await bench.write("commit", 1)
    await bench.wait_for("close", 100, "restart at CLOSE")
    bench.check(bench.level(dut.pump_en) == 1, "the restart opened the loop")
    await bench.wait_lock(CYCLES["close"] + CYCLES["lock"] + 200)
    moduli, rises = bench.moduli, bench.fdiv_rises
    bench.moduli = bench.fdiv_rises = None
    watcher.cancel()

    states = bench.states_since(committed)
    bench.check("close" in states and "bank" not in states and "kvco" not in states,
                f"states after the change {states}")
    bench.check(None not in moduli, "p was unknown on an fdiv edge")
    known = [value for value in moduli if value is not None]
    bench.check(known and 20 <= min(known) and max(known) <= 28,
                f"moduli {min(known, default=None)} to {max(known, default=None)} outside 20 to 28")
    bench.check(changes, "the modulator's word never changed")
    dut._log.info(f"moduli {min(known, default=None)} to {max(known, default=None)} over {len(known)} fdiv edges, "
                  f"word loaded {len([rise for rise in rises if committed < rise <= min(changes, default=0)])} "
                  f"fdiv edges after the commit")
    for time in changes:
        after = [rise for rise in rises if committed < rise <= time + 1e-12]
        bench.check(any(abs(rise - time) < 1e-12 for rise in rises),
                    f"the modulator's word changed at {time * 1e6:.4f} us, off every fdiv edge")
        bench.check(len(after) >= 3, f"the modulator's word changed {len(after)} fdiv edges after the commit")
    await bench.check_moduli(24.1, cycles=1000)

    # a second commit three cycles after the first is held until the copy has taken the first
    changes.clear()
    watcher = cocotb.start_soon(bench.watch_word(changes))
    bench.moduli, bench.fdiv_rises = [], []
    await bench.set_channel(23.9)
    first = bench.now()
    await bench.set_channel(24.0)
    bench.check(bench.level(dut.registers.channel) == cal.channel_word(23.9),
                "the second commit was applied within the hold-off")
    await bench.cycles(16)
    bench.check(bench.level(dut.registers.channel) == cal.channel_word(24.0), "the held commit was never applied")
    await bench.wait_lock(CYCLES["close"] + CYCLES["lock"] + 200)
    moduli, rises = bench.moduli, bench.fdiv_rises
    bench.moduli = bench.fdiv_rises = None
    watcher.cancel()
    bench.check(None not in moduli and 20 <= min(moduli) and max(moduli) <= 28,
                f"moduli {sorted(set(moduli), key=str)} after two commits")
    bench.check(bench.level(dut.channel_fdiv) == cal.channel_word(24.0), "the fdiv copy did not end on the held commit")
    loads = sorted(set(changes))
    bench.check(len(loads) == 2 and loads[1] - loads[0] > 100e-9,
                f"the fdiv copy was loaded at {[round(time * 1e9, 1) for time in loads]} ns, not twice 16 cycles apart")
    bench.check(all(any(abs(rise - time) < 1e-12 for rise in rises) for time in loads),
                "a load after the two commits fell off every fdiv edge")
    bench.check(loads and loads[0] > first, "the fdiv copy was loaded before the first commit")
    await bench.check_moduli(24.0, cycles=1000)
    bench.finish()


@cocotb.test()
async def channel_change_either_order(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.9)
    await calibrate_and_lock(bench, 23.9)
    for old, new, order in ((23.9, 24.1, "integer first"), (24.1, 23.9, "fraction first")):
        await bench.set_channel(new, order, commit=False)
        bench.check(await bench.read("channel") == cal.channel_word(old),
                    f"staged writes ({order}) reached the channel before the commit")
        status = await bench.status()
        bench.check(status["state"] == "lock" and not status["err_chan"], f"staged writes ({order}) gave {status}")
        await bench.write("commit", 1)
        status = await bench.status()
        bench.check(not status["err_chan"], f"change {old} to {new} ({order}) refused")
        bench.check(await bench.read("channel") == cal.channel_word(new), f"change to {new} not applied")
        await bench.wait_for("bank", 50, "restart at BANK")
        bench.released = bench.now()
        await bench.wait_lock(LOCK_LIMIT)
        await bench.check_calibration(new)
        await bench.check_moduli(new, cycles=1000)
    bench.finish()


@cocotb.test()
async def reset_in_calibration(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    await bench.wait_for("kvco", CYCLES["bias"] + CYCLES["force"] + CYCLES["bank"] + 200)
    await bench.cycles(1500)
    await bench.reset(20)
    bench.check(await bench.read("channel") == cal.channel_word(24), "reset kept the written channel")
    await bench.set_channel(23.6)
    await calibrate_and_lock(bench, 23.6)
    bench.finish()


@cocotb.test()
async def self_test_holds_the_level(dut):
    bench = await Bench.start(dut, "tt")
    await bench.write("hold_level", 4)
    await bench.set_channel(23.6)
    await bench.set_mode("self_test")
    status = await bench.wait_for("hold", sum(CYCLES.values()))
    expected, flag = await bench.check_calibration(23.6)
    pins = bench.pins()
    bench.check(pins["ladder_force"] == 1 and pins["sel"] == 16 and pins["pump_en"] == 0,
                f"self-test hold pins {pins}")
    if expected:
        bench.check(pins["b"] == expected.band and pins["c"] == expected.code, f"self-test codes {pins}")
    bench.finish()


async def search_edge_case(dut, channel, band, margin):
    # only the band search is judged, because a scaled edge band may leave the
    # pump code outside its range
    bench = await Bench.start(dut, "tt", scale=table_scale("tt", band, channel, margin))
    await bench.set_channel(channel)
    await bench.wait_for("kvco", CYCLES["bias"] + CYCLES["force"] + CYCLES["bank"] + 200)
    steps, _, result_band, _ = await bench.measured()
    replay = iter(steps)

    def count(step_band, level, cycles):
        measured_band, value = next(replay)
        bench.check(measured_band == step_band, f"the RTL measured band {measured_band}, the copy {step_band}")
        return value

    expected, _ = cal.band_search(count, channel)
    bench.check(result_band == expected == band, f"RTL band {result_band}, copy {expected}, table {band}")
    bench.check(steps[-1][0] == band, f"the neighbour step measured band {steps[-1][0]}, steps {steps}")
    for step_band, value in steps:
        bench.check_count(step_band, cal.MID_LEVEL, cal.BANK_CYCLES, value)
    bench.finish()


@cocotb.test()
async def search_ends_on_the_fastest_band(dut):
    # band 0 is never a trial, so the neighbour step measures it; its mid-level
    # sits on the channel, so band 1 lies a whole band step below
    await search_edge_case(dut, 24.2, 0, 1.0)


@cocotb.test()
async def search_ends_on_the_slowest_band(dut):
    # every trial is kept and band 15 has no slower neighbour; its mid-level
    # sits 0.5 % (about 1.5 counts) above the channel, so the last trial is kept
    await search_edge_case(dut, 23.1, 15, 1.005)


@cocotb.test()
async def manual_band_out_of_reach(dut):
    # the register band cannot hold the channel, so the loop never locks and
    # every restart goes back to CLOSE without a band search
    tuned = tuning.load("tt", tuning_folder())
    bench = await Bench.start(dut, "tt", scale=1.05 * 23.1 * cal.REF_HZ / tuned.span(0)[0])
    await bench.write("manual", 11 << 8 | 0)
    await bench.set_channel(23.1)
    await bench.set_mode("manual")
    start = bench.now()
    await bench.cycles(CYCLES["bias"] + CYCLES["force"] + 3 * (CYCLES["close"] + CYCLES["lock"]))
    states = bench.states_since(start)
    bench.check(not any(value for _, value in bench.lock_trace), "lock was set on a band that cannot reach")
    bench.check("bank" not in states and "kvco" not in states, f"manual mode ran {states}")
    bench.check(states.count("close") >= 2, f"no repeated restart at CLOSE: {states}")
    bench.finish()


@cocotb.test()
async def off_and_back(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    await calibrate_and_lock(bench, 23.6)
    await bench.set_mode("off")
    await bench.cycles(5)
    pins = bench.pins()
    low = {name: pins[name] for name in ("b", "c", "sel", "ladder_force", "ladder_en", "pump_en", "en", "lock")}
    bench.check(not any(low.values()), f"pins in mode off {low}")
    bench.check((await bench.status())["state"] == "off", "mode off left the sequence running")
    bench.released = bench.now()
    await bench.set_mode("fractional")
    await calibrate_and_lock(bench, 23.6)
    bench.finish()


# reference loss

LOSS_LIMIT = 1e-6
LONG_STOP = 200
SHORT_STOP = 6


async def stop_and_watch(bench, cycles):
    """Stops the reference and returns its last and first edges with the changes of pump_en and the flag."""
    pump, flag = [], []
    watchers = [cocotb.start_soon(bench.watch(bench.dut.pump_en, pump)),
                cocotb.start_soon(bench.watch(bench.dut.reference_lost, flag))]
    last, back = await bench.stop_reference(cycles)
    await bench.cycles(40)
    for watcher in watchers:
        watcher.cancel()
    return last, back, pump, flag


def first_change(changes, value, after):
    times = [time for time, level in changes if level == value and time > after]
    return times[0] if times else None


def check_holdover(bench, last, back, pump, flag, flagged):
    """Pump gate, flag and lock during a stop of the reference from lock."""
    gate = first_change(pump, 0, last)
    raised = first_change(flag, 1, last)
    fallen = first_change(bench.lock_trace, 0, last)
    bench.check(gate is not None and gate < back, f"pump_en did not fall while the reference was stopped: {pump}")
    if flagged:
        bench.check(raised is not None and raised - last < LOSS_LIMIT,
                    f"the flag rose {'never' if raised is None else f'{(raised - last) * 1e9:.0f} ns'} "
                    "after the last reference edge")
        bench.check(fallen is not None and fallen - last < LOSS_LIMIT and fallen < back,
                    f"lock fell {'never' if fallen is None else f'{(fallen - last) * 1e9:.0f} ns'} "
                    "after the last reference edge")
        bench.check(gate is not None and raised is not None and gate < raised, "the flag came before the pump gate")
    else:
        bench.check(raised is None, f"the flag rose in a stop of {SHORT_STOP} cycles")
    bench.dut._log.info(f"stop of {(back - last) * 1e9:.0f} ns: pump gate "
                        f"{'-' if gate is None else f'{(gate - last) * 1e9:.1f}'} ns, flag "
                        f"{'-' if raised is None else f'{(raised - last) * 1e9:.1f}'} ns, lock "
                        f"{'-' if fallen is None else f'{(fallen - last) * 1e9:.1f}'} ns after the last edge")


@cocotb.test()
async def reference_stop_in_lock(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    expected = await calibrate_and_lock(bench, 23.6)
    band, code = bench.level(dut.b), bench.level(dut.c)
    for cycles, flagged in ((LONG_STOP, True), (SHORT_STOP, False)):
        await bench.cycles(300)
        last, back, pump, flag = await stop_and_watch(bench, cycles)
        check_holdover(bench, last, back, pump, flag, flagged)
        moved = [name for time, name in bench.trace if last < time < back]
        bench.check(not moved, f"the state moved while the reference was stopped: {moved}")
        await bench.wait_lock(CYCLES["close"] + CYCLES["lock"] + 200)
        states = bench.states_since(back)
        bench.check(states[:2] == ["close", "lock"], f"states after the return {states}")
        rises = [time for time, value in bench.lock_trace if value and time > last]
        bench.check(rises and (rises[0] - back) / 10e-9 >= CYCLES["close"] + CYCLES["lock"],
                    f"lock rose {(rises[0] - back) / 10e-9 if rises else None} cycles after the return")
        bench.check_closed_pins(band, code)
        if expected:
            bench.check((band, code) == (expected.band, expected.code), "the loop held other codes")
    await bench.check_moduli(23.6, cycles=1000)
    bench.finish()


@cocotb.test()
async def reference_stop_in_kvco(dut):
    bench = await Bench.start(dut, "tt")
    await bench.set_channel(23.6)
    await bench.wait_for("kvco", CYCLES["bias"] + CYCLES["force"] + CYCLES["bank"] + 200)
    await bench.cycles(1500)
    last, back, pump, flag = await stop_and_watch(bench, LONG_STOP)
    bench.check(first_change(flag, 1, last) is not None, "the flag never rose in KVCO")
    states = bench.states_since(back)
    bench.check(states[:1] == ["bank"], f"states after the return in KVCO {states}")
    bench.released = back
    await bench.wait_lock(LOCK_LIMIT)
    await bench.check_calibration(23.6)
    bench.finish()


@cocotb.test()
async def reference_stop_paused_or_held(dut):
    # BIAS pauses and goes on; a finished self-test hold stays with its pins
    bench = await Bench.start(dut, "tt")
    await bench.write("hold_level", 4)
    await bench.set_channel(23.6)
    await bench.set_mode("self_test")
    await bench.wait_for("bias", 50)
    entered = [time for time, name in bench.trace if name == "bias"][-1]
    await bench.cycles(50)
    last, back, _, _ = await stop_and_watch(bench, LONG_STOP)
    await bench.wait_for("force", CYCLES["bias"])
    forced = [time for time, name in bench.trace if name == "force"][-1]
    paused = round((forced - entered - (back - last)) / 10e-9)
    bench.check(abs(paused - CYCLES["bias"]) <= PIPELINE_CYCLES,
                f"BIAS lasted {paused} cycles of reference besides the stop, against {CYCLES['bias']}")
    await bench.wait_for("hold", sum(CYCLES.values()))
    before = bench.pins()
    last, back, _, _ = await stop_and_watch(bench, LONG_STOP)
    await bench.cycles(100)
    status = await bench.status()
    after = bench.pins()
    bench.check(status["state"] == "hold" and bench.states_since(last) == [],
                f"self-test hold left after a stop: {bench.states_since(last)}")
    bench.check({name: after[name] for name in ("b", "c", "sel", "ladder_force", "pump_en")}
                == {name: before[name] for name in ("b", "c", "sel", "ladder_force", "pump_en")},
                f"hold pins {before} became {after}")
    bench.finish()


@cocotb.test()
async def reference_stop_in_error(dut):
    bench = await Bench.start(dut, "tt", scale=0.9 * 23.6 * cal.REF_HZ / fastest("tt"))
    await bench.set_channel(23.6)
    await bench.wait_for("error", CYCLES["bias"] + CYCLES["force"] + CYCLES["bank"] + 200)
    last, back, _, flag = await stop_and_watch(bench, LONG_STOP)
    bench.check(first_change(flag, 1, last) is not None, "the flag never rose in ERROR")
    await bench.cycles(100)
    status = await bench.status()
    bench.check(status["state"] == "error" and status["err_bank"], f"a stop in ERROR gave {status}")
    bench.check_error_pins()
    bench.finish()

