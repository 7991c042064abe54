import numpy as np
import pytest

from muntin import startup
from muntin.lock import MeasureError

PERIOD = 10e-9
F_FINAL = 2.36e9
DRIFT = 3e6
TAU = 0.2e-6
KVCO = 100e6
R3 = 5e3


def tank_record(stop=1.2e-6, step=5e-12):
    """A tank that settles by itself and through a vctrl that sags as the sink builds up.

    The oscillator's own drift starts DRIFT low; the sink rises from 5 to
    7 uA and lowers vctrl by sink * R3, which moves the frequency by KVCO.
    """
    time = np.arange(0, stop, step)
    sink = 7e-6 - 2e-6 * np.exp(-time / TAU)
    vctrl = 0.9 - sink * R3
    own = -DRIFT * np.exp(-time / TAU)
    frequency = F_FINAL + own + KVCO * (vctrl - vctrl[-1])
    phase = 2 * np.pi * np.cumsum(frequency) * step
    # the holding source gives the sink, so its current is negative, with a ripple at the tank's rate
    current = -sink + 1e-3 * np.sin(phase)
    # vctrl carries a ripple at the tank's rate too
    vctrl_wave = vctrl + 5e-3 * np.sin(2 * phase)
    return time, 0.9 + 0.5 * np.sin(phase), 0.9 - 0.5 * np.sin(phase), vctrl_wave, current


def measure(record, edges):
    time, tankp, tankn, vctrl, current = record
    return startup.measure(time, tankp, tankn, vctrl, current, edges, PERIOD, KVCO)


def test_window_means_of_a_line_are_exact():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = 2 * time + 1
    means = startup.window_means(time, values, [0.5, 1.5], [2.5, 3.5])
    assert np.allclose(means, [4.0, 6.0])


def test_sink_and_drift_follow_the_settling_oscillator():
    edges = np.arange(10e-9, 1.19e-6, PERIOD)
    result = measure(tank_record(), edges)
    # only the oscillator's own drift is left, less its final mean
    own = -DRIFT * np.exp(-edges / TAU)
    assert np.max(np.abs(result.drift - (own - own[-50:].mean()))) < 0.15e6
    assert np.max(np.abs(result.sink - (7e-6 - 2e-6 * np.exp(-edges / TAU)))) < 0.1e-6
    assert result.final_hz == pytest.approx(F_FINAL, rel=3e-5)


def test_final_sink_and_vctrl_are_the_settled_ones():
    result = measure(tank_record(), np.arange(10e-9, 1.19e-6, PERIOD))
    assert result.final_sink == pytest.approx(7e-6, rel=0.01)
    assert result.final_vctrl == pytest.approx(0.9 - 7e-6 * R3, abs=0.5e-3)


def test_a_stopped_tank_or_a_short_record_fails():
    time, tankp, tankn, vctrl, current = tank_record(stop=0.3e-6)
    edges = np.arange(10e-9, 0.29e-6, PERIOD)
    with pytest.raises(MeasureError):
        measure((time, tankp, tankn, vctrl, current), edges)
    flat = np.full(time.size, 0.9)
    with pytest.raises(MeasureError):
        measure((time, flat, flat, vctrl, current), edges)
    with pytest.raises(MeasureError):
        measure((time, tankp, tankn, vctrl, current), np.arange(10e-9, 0.4e-6, PERIOD))


def settled(times, sink, drift):
    return startup.Startup(times, sink, drift, F_FINAL, float(sink[-1]), 0.9)


def test_quiet_from_the_later_of_the_drift_and_the_sink():
    times = np.arange(12e-9, 600e-9, PERIOD)
    drift = 3e6 * np.exp(-times / 20e-9)
    # 0.1 MHz is passed at 20 ns times ln 30, 68 ns, so the cycle at 72 ns is the first quiet one
    assert startup.quiet_from(settled(times, np.full(times.size, 0.2e-6), drift), 0.1e6, 0.5e-6) == \
        pytest.approx(72e-9)
    sink = np.where(times < 150e-9, -2e-6, 0.2e-6)
    assert startup.quiet_from(settled(times, sink, drift), 0.1e6, 0.5e-6) == pytest.approx(152e-9)
    assert startup.quiet_from(settled(times, np.zeros(times.size), np.zeros(times.size)), 0.1e6, 0.5e-6) == \
        pytest.approx(12e-9)


def test_quiet_from_fails_on_a_record_that_never_settles():
    times = np.arange(12e-9, 600e-9, PERIOD)
    with pytest.raises(MeasureError):
        startup.quiet_from(settled(times, np.full(times.size, 0.7e-6), np.zeros(times.size)), 0.1e6, 0.5e-6)


def test_varactor_peak_within_its_window_against_vctrl_and_ground():
    time = np.arange(0, 200e-9, 5e-12)
    swing = np.where(time < 50e-9, 0.9, 0.6) * np.sin(2 * np.pi * 2.4e9 * time)
    vctrl = np.full(time.size, 0.4)
    tankp, tankn = 1.0 + swing, 1.0 - swing
    # a spike after the window is not counted
    tankp[time > 150e-9] += 1.0
    channel, body = startup.varactor_peak(time, tankp, tankn, vctrl, 100e-9)
    assert channel == pytest.approx(1.5, abs=2e-3)
    assert body == pytest.approx(1.9, abs=2e-3)
    # a node swinging below ground reads by its size
    channel, body = startup.varactor_peak(time, swing - 0.5, -swing - 0.5, vctrl, 100e-9)
    assert body == pytest.approx(1.4, abs=2e-3) and channel == pytest.approx(1.8, abs=2e-3)


def test_varactor_peak_refuses_a_short_or_garbled_record():
    time = np.arange(0, 50e-9, 5e-12)
    wave = np.sin(2 * np.pi * 2.4e9 * time)
    with pytest.raises(MeasureError):
        startup.varactor_peak(time, wave, -wave, np.zeros(time.size), 100e-9)
    with pytest.raises(MeasureError):
        startup.varactor_peak(time, wave[:-1], -wave, np.zeros(time.size), 20e-9)
