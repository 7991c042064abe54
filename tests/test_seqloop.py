import numpy as np
import pytest

from muntin import calibration as cal
from muntin import loopmodel, looptable, mash, rtlparams, seqloop

CHANNEL = 23.6
# as long as the model bench's own settling run
RELEASE_CYCLES = loopmodel.SETTLE_CYCLES
# a run starts one reference edge later than the model bench's, and may settle on the next
START_SLACK = 2 * seqloop.REF_PERIOD


@pytest.fixture(scope="module", params=["tt", "ss", "ff"])
def table(request):
    return looptable.load(request.param)


def closed(table, cycles=RELEASE_CYCLES, pump_scale=1.0):
    point = table.point(CHANNEL)
    loop = seqloop.SequenceLoop(table, pump_scale=pump_scale)
    return seqloop.run_closed(loop, CHANNEL, cycles, point.band, point.code, mash.sequence(CHANNEL, 2 * cycles))


def forced(table, band, level, p=0):
    loop = seqloop.SequenceLoop(table)
    loop.set_pins(seqloop.Pins(en=1, b=band, sel=1 << level, ladder_force=1, p=p))
    return loop


def test_a_forced_level_runs_at_the_table_frequency(table):
    for band, level in ((0, 0), (7, 2), (15, 4)):
        loop = forced(table, band, level, p=15)
        wanted = table.tuning.frequency(band, level)
        assert loop.vctrl == pytest.approx(table.vdd * (2 + level) / 8, abs=1e-12)
        assert loop.frequency() == pytest.approx(wanted, rel=1e-12)
        edge = loop.next_fdiv(1e-6)
        assert edge == pytest.approx(31 / wanted, rel=1e-9)


def test_the_closed_loop_settles_within_the_model_lock_time(table):
    point = table.point(CHANNEL)
    loop = closed(table)
    record = loop.record
    states = rtlparams.sequence_cycles(looptable.PACKAGE) * seqloop.REF_PERIOD
    model = table.lock_time(CHANNEL) - states
    settle = seqloop.settle_time(record.times, record.cycles, CHANNEL) - record.times[0]
    assert 0.5e-6 < settle <= model + START_SLACK
    assert seqloop.settled(record.times, record.cycles, CHANNEL)[0]
    assert record.times[0] < seqloop.settled_from(record.times, record.cycles, CHANNEL) < record.times[0] + settle
    assert np.mean(record.vctrl[-200:]) == pytest.approx(point.vctrl, abs=3e-3)
    # an ideal pump leaves no static phase error over the modulator's pattern
    assert abs(np.mean(record.errors[-200:])) < 10e-12
    assert np.ptp(record.errors[-200:]) > 0.5e-9


@pytest.mark.parametrize("pump_scale", [0.0, -1.0])
def test_a_dead_or_reversed_pump_never_locks(pump_scale):
    table = looptable.load("tt")
    loop = closed(table, cycles=1000, pump_scale=pump_scale)
    settled, excursion = seqloop.settled(loop.record.times, loop.record.cycles, CHANNEL)
    assert not settled and excursion > 1e-9
    if pump_scale < 0:
        assert min(loop.vctrl, table.vdd - loop.vctrl) < 1e-3


def test_a_stopped_reference_drives_vctrl_to_the_rail():
    table = looptable.load("tt")
    loop = closed(table, cycles=300)
    time = loop.time
    vctrl = [loop.vctrl]
    while loop.time < time + 5e-6:
        edge = loop.next_fdiv(loop.time + 1e-7)
        loop.fdiv_edge(edge)
        vctrl.append(loop.vctrl)
    assert loop.down and not loop.up
    assert loop.current() < 0
    assert min(vctrl) >= 0 and loop.vctrl < 1e-3
    assert loop.frequency() < table.tuning.frequency(loop.pins.b, 0)


def test_nothing_runs_while_en_is_low():
    table = looptable.load("tt")
    loop = forced(table, 6, 2)
    loop.set_pins(seqloop.Pins(en=0, b=6, c=10, pump_en=1))
    assert loop.next_fdiv(1e-6) is None
    loop.reference_edge(1e-6)
    assert loop.vctrl == pytest.approx(table.vdd / 2) and loop.current() == 0


def test_the_divider_follows_p():
    table = looptable.load("tt")
    loop = forced(table, 6, 2, p=8)
    first = loop.next_fdiv(1e-6)
    loop.fdiv_edge(first)
    loop.set_pins(seqloop.Pins(en=1, b=6, sel=4, ladder_force=1, p=0))
    second = loop.next_fdiv(1e-6)
    period = 1 / table.tuning.frequency(6, 2)
    assert first == pytest.approx(24 * period, rel=1e-9)
    assert second - first == pytest.approx(16 * period, rel=1e-9)


def test_the_pfd_pumps_up_from_the_reference_and_down_from_fdiv():
    table = looptable.load("tt")
    point = table.point(CHANNEL)
    loop = seqloop.SequenceLoop(table, start_vctrl=table.vdd / 2)
    loop.set_pins(seqloop.Pins(en=1, b=point.band, c=point.code, pump_en=1, p=8))
    loop.reference_edge(1e-9)
    assert loop.current() == pytest.approx(table.currents[point.code])
    loop.fdiv_edge(loop.next_fdiv(1e-6))
    assert loop.current() == 0 and not (loop.up or loop.down)
    loop.fdiv_edge(loop.next_fdiv(1e-6))
    assert loop.current() == pytest.approx(-table.currents[point.code])


def test_garbled_pins_and_records_fail():
    table = looptable.load("tt")
    loop = seqloop.SequenceLoop(table)
    with pytest.raises(seqloop.LoopError):
        loop.set_pins(seqloop.Pins(en=1, sel=0b00101, ladder_force=1))
    with pytest.raises(seqloop.LoopError):
        loop.set_pins(seqloop.Pins(en=1, c=cal.CODE_MAX + 1))
    with pytest.raises(seqloop.LoopError):
        seqloop.residual([0.0, 1e-8], [0.0], CHANNEL)
    with pytest.raises(seqloop.LoopError):
        loop.advance(-1e-9)


def test_a_record_with_a_gap_or_too_short_is_not_settled():
    times = np.arange(300) * seqloop.REF_PERIOD
    cycles = times * CHANNEL * cal.REF_HZ
    assert seqloop.settled(times, cycles, CHANNEL)[0]
    assert not seqloop.settled(times[:100], cycles[:100], CHANNEL)[0]
    gap = np.concatenate([times[:200], times[210:]])
    assert not seqloop.settled(gap, gap * CHANNEL * cal.REF_HZ, CHANNEL)[0]
    assert seqloop.settled_from(times, cycles, CHANNEL) == 0
    assert seqloop.settled_from(times, cycles * (1 + 2e-4), CHANNEL) is None
    # 200 ppm off the channel drifts 400 ps in 2 us, 200 ps either side of the mean
    assert not seqloop.settled(times, cycles * (1 + 2e-4), CHANNEL)[0]


def test_the_pump_gate_holds_vctrl_and_keeps_the_held_dn():
    table = looptable.load("tt")
    loop = closed(table, cycles=300)
    pins = loop.pins
    while not loop.down:
        loop.fdiv_edge(loop.next_fdiv(loop.time + 1e-7))
    assert loop.time - loop.record.times[-1] < 2 * seqloop.REF_PERIOD
    assert loop.down and not loop.up and loop.current() < 0

    # the gate falls with DN held, and fdiv runs on without the reference
    loop.set_pins(seqloop.Pins(en=1, b=pins.b, c=pins.c, pump_en=0, p=pins.p))
    held, start = loop.vctrl, loop.time
    while loop.time < start + 20e-6:
        loop.fdiv_edge(loop.next_fdiv(loop.time + 1e-7))
        assert loop.current() == 0
    assert loop.down and not loop.up
    assert abs(loop.vctrl - held) < 5e-3

    # the gate rises before the reference returns: DN sinks until the reference edge clears it
    loop.set_pins(seqloop.Pins(en=1, b=pins.b, c=pins.c, pump_en=1, p=pins.p))
    assert loop.current() == pytest.approx(-table.currents[pins.c])
    loop.reference_edge(loop.time + 1e-9)
    assert not (loop.up or loop.down) and loop.current() == 0
