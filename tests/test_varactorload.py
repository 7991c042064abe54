import math

import numpy as np
import pytest

from muntin import varactorload
from muntin.blockdeck import Corner
from muntin.varactorload import LoadError

TANK_HZ = 2.36e9
TONE_HZ = 20e6


def record(capacitance, resistance, stop=200e-9, step=7e-12, tone_phase=0.3, sign=1, ripple=2e-3):
    """A running tank with a tone on vctrl and the current of C and R in parallel into it.

    The current carries a large ripple at twice the tank's rate and a slow
    settling of the varactors' bias, neither of which is load.
    """
    time = np.arange(0, stop, step)
    swing = 0.5 * np.sin(2 * math.pi * TANK_HZ * time)
    omega = 2 * math.pi * TONE_HZ
    voltage = 0.9 + 4e-3 * np.sin(omega * time + tone_phase)
    slope = 4e-3 * omega * np.cos(omega * time + tone_phase)
    current = sign * (capacitance * slope + (voltage - 0.9) / resistance)
    current += ripple * np.sin(4 * math.pi * TANK_HZ * time + 0.7) + 0.3e-6 * np.exp(-time / 60e-9)
    return time, 1 + swing, 1 - swing, voltage, current


def test_known_capacitance_and_resistance():
    load = varactorload.measure(*record(1.7e-12, 20e3), TONE_HZ)
    assert load.capacitance == pytest.approx(1.7e-12, rel=0.02)
    assert 1 / load.conductance == pytest.approx(20e3, rel=0.03)
    assert varactorload.checked_load(load) == load.capacitance


def test_unequal_loads_in_both_orders():
    small = varactorload.measure(*record(0.6e-12, 1e6), TONE_HZ)
    large = varactorload.measure(*record(2.4e-12, 1e6), TONE_HZ)
    assert large.capacitance / small.capacitance == pytest.approx(4.0, rel=0.03)


def test_a_lagging_current_reads_negative_and_is_refused():
    load = varactorload.measure(*record(1.7e-12, 80e3, sign=-1), TONE_HZ)
    assert load.capacitance == pytest.approx(-1.7e-12, rel=0.02)
    with pytest.raises(LoadError, match="not a varactor"):
        varactorload.checked_load(load)


def test_a_record_shorter_than_a_tone_period_fails():
    time, tankp, tankn, voltage, current = record(1.7e-12, 80e3, stop=140e-9)
    with pytest.raises(LoadError, match="tone periods"):
        varactorload.measure(time, tankp, tankn, voltage, current, TONE_HZ)


def test_garbled_or_stalled_records_fail():
    time, tankp, tankn, voltage, current = record(1.7e-12, 20e3)
    broken = current.copy()
    broken[500] = np.nan
    with pytest.raises(LoadError, match="not finite"):
        varactorload.measure(time, tankp, tankn, voltage, broken, TONE_HZ)
    with pytest.raises(LoadError, match="samples"):
        varactorload.measure(time, tankp, tankn, voltage[:-3], current, TONE_HZ)
    with pytest.raises(LoadError, match="did not run"):
        varactorload.measure(time, np.ones_like(time), np.ones_like(time), voltage, current, TONE_HZ)
    with pytest.raises(LoadError, match="no i\\(vsense\\)"):
        varactorload.read_run({"time": time, "v(tankp)": tankp, "v(tankn)": tankn, "v(vctrl_core)": voltage})


def test_rest_values_from_the_log():
    text = "rest 1 0.45000 = 2.9e-12\nrest 0 0.91234 = 2.161e-12\nrest 2 1.35000 = 1.6e-12\n"
    voltages, rest = varactorload.read_rest(text, 3)
    assert voltages == [0.91234, 0.45, 1.35]
    assert rest == pytest.approx([2.161e-12, 2.9e-12, 1.6e-12])
    with pytest.raises(LoadError, match="4 expected"):
        varactorload.read_rest(text, 3 + 1)
    with pytest.raises(LoadError, match="not a capacitance"):
        varactorload.read_rest("rest 0 0.9 = -2.1e-12\n", 1)


def test_running_load_carried_to_other_voltages():
    loads = varactorload.Loads(2.2e-12, 0.9, [0.9, 0.5, 1.3], [2.12e-12, 2.78e-12, 1.64e-12])
    assert loads.at(0.9) == pytest.approx(2.2e-12)
    assert loads.at(1.3) == pytest.approx(1.64e-12 * 2.2 / 2.12)
    assert loads.at(0.7) == pytest.approx((2.12e-12 + 2.78e-12) / 2 * 2.2 / 2.12)
    with pytest.raises(LoadError, match="near 1.400"):
        loads.at(1.4)


def test_deck_holds_icp_with_the_tone_and_releases_the_ladder(tmp_path):
    corner = Corner("h.spice", "n.spice", tmp_path, 1.8)
    text = varactorload.deck(corner, "load", 6, 0.91234, [0.5, 1.3])
    assert "vhold icp 0 dc 0.91234 sin(0.91234 0.01 2e+07 0)" in text
    assert "vforce force_s 0 0" in text
    assert text.count("\nac lin 1 2e+07 2e+07") == 3
    assert "rest 2 1.30000 = $&load" in text
    # the transient runs at the lock voltage
    assert text.rindex("alter vhold dc = 0.91234") > text.rindex("alter vhold dc = 1.30000")
    assert "tran 7e-12 2e-07 0 7e-12" in text
    assert "write load.raw" in text and "bypass" not in text
