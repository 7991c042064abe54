import numpy as np
import pytest

from muntin import ripple
from muntin.lock import MeasureError

F_REF = 100e6


def record(amplitude=1e-3, drift=5e3, stop=300e-9):
    """A control voltage with a tone at the reference, its harmonic and a drift, on uneven steps."""
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, stop], rng.uniform(0, stop, 60000)]))
    values = (0.9 + drift * time * 1e-6 + amplitude * np.sin(2 * np.pi * F_REF * time + 0.4)
              + 0.5 * amplitude * np.cos(4 * np.pi * F_REF * time))
    return time, values


def test_tone_of_a_known_ripple():
    time, values = record()
    assert ripple.tone(time, values, F_REF, 100e-9, 10) == pytest.approx(1e-3, rel=0.01)
    assert ripple.tone(time, values, 2 * F_REF, 100e-9, 10) == pytest.approx(0.5e-3, rel=0.01)


def test_tone_is_blind_to_a_drift():
    time, values = record(amplitude=0.0, drift=2e4)
    assert ripple.tone(time, values, F_REF, 100e-9, 10) < 2e-3 / 1e3


def test_tone_refuses_a_window_outside_the_run():
    time, values = record(stop=150e-9)
    with pytest.raises(MeasureError):
        ripple.tone(time, values, F_REF, 100e-9, 10)


def test_tone_refuses_garbled_records():
    time, values = record()
    with pytest.raises(MeasureError):
        ripple.tone(time, values[:-1], F_REF, 100e-9, 10)
    values[5000] = np.nan
    with pytest.raises(MeasureError):
        ripple.tone(time, values, F_REF, 100e-9, 10)
    with pytest.raises(MeasureError):
        ripple.tone(time, np.ones_like(time), F_REF, 100e-9, 2.5)


def test_spur_of_a_known_tone():
    # beta = 100 MHz/V * 1 mV / 100 MHz = 1e-3, so each sideband is 5e-4 of the carrier
    assert ripple.spur_dbc(100e6, 1e-3, F_REF) == pytest.approx(-66.02, abs=0.01)
    assert ripple.spur_dbc(100e6, 2e-3, F_REF) == pytest.approx(-60.00, abs=0.01)


def test_spur_refuses_a_missing_gain():
    with pytest.raises(MeasureError):
        ripple.spur_dbc(0.0, 1e-3, F_REF)
    with pytest.raises(MeasureError):
        ripple.spur_dbc(100e6, float("nan"), F_REF)
