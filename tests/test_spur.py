import numpy as np
import pytest

from muntin import spur
from muntin.loopmodel import Loop, ModelError

REF_HZ = 100e6
ICP = 232e-6


def typical():
    return Loop(icp=ICP, r1=6e3, c1=185e-12, c2=2.1e-12, r3=5.1e3, c3=0.4e-12,
                varactor=2.2e-12, kvco=101.6e6, n=24.0)


def pump(late_slope=1.0, offset=-12.8e-15):
    errors = np.linspace(-2e-9, 2e-9, 81)
    return spur.ChargeTable(errors, np.where(errors > 0, ICP * late_slope * errors, ICP * errors) + offset)


def test_tone_level_between_bins():
    k = np.arange(4096)
    beta = 1e-3
    phase = beta * np.sin(2 * np.pi * 1.2345e6 * k / REF_HZ) + 0.3 * beta * np.sin(2 * np.pi * 3.3e6 * k / REF_HZ)
    levels = spur.tone_levels(phase, REF_HZ, [1.2345e6, 3.3e6, 7e6])
    assert levels[0] == pytest.approx(20 * np.log10(beta / 2), abs=0.05)
    assert levels[1] == pytest.approx(20 * np.log10(0.3 * beta / 2), abs=0.05)
    assert levels[2] < -120


def test_offsets_of_a_near_integer_channel():
    offsets = spur.spur_offsets(24 + 2**-10, REF_HZ, 1e6)
    assert offsets[0] == pytest.approx(97656.25)
    assert offsets.size == 10
    # a fraction just below an integer puts the spurs at the same offsets
    assert spur.spur_offsets(24 - 2**-10, REF_HZ, 1e6)[0] == pytest.approx(97656.25)
    with pytest.raises(ModelError):
        spur.spur_offsets(24.0, REF_HZ, 1e6)


def test_charge_table_interpolates_and_refuses_outside():
    table = pump(late_slope=1.1, offset=0.0)
    assert table(1e-9) == pytest.approx(1.1 * ICP * 1e-9)
    assert table(-0.5e-9) == pytest.approx(-0.5 * ICP * 1e-9)
    with pytest.raises(ModelError):
        table(2.5e-9)


@pytest.mark.parametrize("errors, charges", [
    ([0.0, 1e-9, 1e-9], [0.0, 1e-13, 2e-13]),
    ([0.0, np.nan], [0.0, 1e-13]),
    ([0.0], [0.0]),
])
def test_garbled_charge_table_raises(errors, charges):
    with pytest.raises(ModelError):
        spur.ChargeTable(errors, charges)


def test_pump_mismatch_raises_the_fractional_spur():
    options = dict(settle_cycles=600, record_cycles=4096, high_hz=1e6)
    matched = spur.fractional_spur(typical(), pump(1.0), **options)
    mismatched = spur.fractional_spur(typical(), pump(1.1), **options)
    assert mismatched.dbc > matched.dbc + 20
    assert -50 < mismatched.dbc < -30
    assert mismatched.offset_hz in mismatched.frequencies
    assert mismatched.floor_dbc < mismatched.dbc
