import numpy as np
import pytest

from muntin.lockpoint import LockPointError, pattern_offset
from muntin.spur import ChargeTable

ICP = 250e-6
SPAN = np.linspace(-3e-9, 3e-9, 601)


def kinked(early, late, offset=0.0):
    charges = np.where(SPAN < 0, early * SPAN, late * SPAN) + offset
    return ChargeTable(SPAN, charges)


def test_linear_pump_without_pattern_locks_where_its_offset_charge_is_cancelled():
    table = kinked(ICP, ICP, offset=-5e-15)
    assert pattern_offset(table, [0.0]) == pytest.approx(5e-15 / ICP, abs=0.05e-12)


def test_sink_moves_the_lock_late_by_sink_period_over_icp():
    table = kinked(ICP, ICP)
    sink = 2e-6
    assert pattern_offset(table, [0.0], sink=sink) == pytest.approx(sink * 10e-9 / ICP, abs=0.05e-12)
    assert pattern_offset(table, [0.0], sink=-sink) == pytest.approx(-sink * 10e-9 / ICP, abs=0.05e-12)


def test_unequal_slopes_over_a_two_point_pattern_lock_a_third_of_the_swing_early():
    # mean of 2S(t + p) and S(t - p) is zero at t = -p/3; swapped slopes give +p/3
    swing = 0.6e-9
    late_steeper = pattern_offset(kinked(ICP, 2 * ICP), [-swing, swing])
    early_steeper = pattern_offset(kinked(2 * ICP, ICP), [swing, -swing])
    assert late_steeper == pytest.approx(-swing / 3, abs=0.05e-12)
    assert early_steeper == pytest.approx(swing / 3, abs=0.05e-12)


def test_pattern_order_does_not_matter():
    table = kinked(ICP, 1.1 * ICP, offset=2e-15)
    phase = np.array([-0.4e-9, 0.1e-9, 0.5e-9, -0.2e-9])
    assert pattern_offset(table, phase) == pytest.approx(pattern_offset(table, phase[::-1]), abs=0.02e-12)


def test_missing_or_garbled_input_fails():
    table = kinked(ICP, ICP)
    with pytest.raises(LockPointError):
        pattern_offset(table, [])
    with pytest.raises(LockPointError):
        pattern_offset(table, [0.0, np.nan])
    with pytest.raises(LockPointError):
        pattern_offset(table, [-4e-9, 4e-9])
    with pytest.raises(LockPointError):
        pattern_offset(table, [0.0], sink=1.0)
