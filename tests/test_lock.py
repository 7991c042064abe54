import numpy as np
import pytest

from muntin import lock

PERIOD = 10e-9


def square(time, edges, high=1.8):
    """A clock that is high for 2 ns after each edge."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + 2e-9)] = high
    return wave


def loop_record(phase_error, vctrl_of, stop=2.5e-6, step=20e-12):
    time = np.arange(0, stop, step)
    reference = np.arange(5e-9, stop - 5e-9, PERIOD)
    feedback = reference + phase_error(reference)
    return time, vctrl_of(time), reference, feedback


def test_rising_edges_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    edges = lock.rising_edges(time, wave, 0.9)
    assert edges.size == 9
    assert np.allclose(np.diff(edges), 1e-9, atol=1e-14)
    falling = lock.rising_edges(time, 1.8 - wave, 0.9)
    assert abs(falling[0] - 0.5e-9) < 1e-13


def test_rising_edges_rejects_unequal_vectors():
    with pytest.raises(lock.MeasureError):
        lock.rising_edges(np.arange(5), np.arange(4), 0.5)


def test_steady_loop_is_locked():
    time, vctrl, reference, feedback = loop_record(lambda t: 0.3e-9 + 0 * t, lambda t: 0.9 + 0 * t)
    assert lock.lock_test(time, vctrl, reference, feedback, PERIOD, time[-1])


def test_phase_error_sign_is_fdiv_minus_ref():
    reference = np.array([10e-9, 20e-9, 30e-9])
    errors = lock.pair_edges(reference, reference + 0.7e-9, PERIOD)
    assert np.allclose(errors, 0.7e-9)
    errors = lock.pair_edges(reference, reference - 0.7e-9, PERIOD)
    assert np.allclose(errors, -0.7e-9)


@pytest.mark.parametrize("where", [1.75e-6, 2.45e-6])
def test_one_late_edge_breaks_lock_early_or_late_in_window(where):
    def error(edges):
        out = np.full_like(edges, 0.2e-9)
        out[np.argmin(np.abs(edges - where))] = 2.5e-9
        return out

    time, vctrl, reference, feedback = loop_record(error, lambda t: 0.9 + 0 * t)
    assert not lock.lock_test(time, vctrl, reference, feedback, PERIOD, time[-1])


def test_edge_within_tolerance_keeps_lock():
    def error(edges):
        out = np.zeros_like(edges)
        out[np.argmin(np.abs(edges - 2e-6))] = 1.8e-9
        return out

    time, vctrl, reference, feedback = loop_record(error, lambda t: 0.9 + 0 * t)
    assert lock.lock_test(time, vctrl, reference, feedback, PERIOD, time[-1])


def test_cycle_slip_breaks_lock():
    time, vctrl, reference, feedback = loop_record(lambda t: 0 * t, lambda t: 0.9 + 0 * t)
    feedback = np.delete(feedback, np.argmin(np.abs(feedback - 2.2e-6)))
    assert not lock.lock_test(time, vctrl, reference, feedback, PERIOD, time[-1])


@pytest.mark.parametrize("slope", [+4e3, -4e3])
def test_drifting_control_voltage_breaks_lock(slope):
    # 4 mV/us moves the 0.4 us means 1.6 mV apart, either sign
    time, vctrl, reference, feedback = loop_record(lambda t: 0 * t, lambda t: 0.9 + slope * t)
    assert not lock.lock_test(time, vctrl, reference, feedback, PERIOD, time[-1])


def test_slow_drift_within_tolerance_keeps_lock():
    time, vctrl, reference, feedback = loop_record(lambda t: 0 * t, lambda t: 0.9 + 2e3 * t)
    assert lock.lock_test(time, vctrl, reference, feedback, PERIOD, time[-1])


def test_settle_time_of_an_exponential_tail():
    amplitude, tau = 0.05, 0.2e-6
    time, vctrl, reference, feedback = loop_record(
        lambda t: 0 * t, lambda t: 0.9 + amplitude * np.exp(-t / tau))
    settled = lock.settle_time(time, vctrl, reference, feedback, PERIOD)

    # closed form of the difference of the two 0.4 us means
    def difference(stop):
        def integral(a, b):
            return amplitude * tau * (np.exp(-a / tau) - np.exp(-b / tau)) / 0.4e-6
        return integral(stop - 0.8e-6, stop - 0.4e-6) - integral(stop - 0.4e-6, stop)

    stops = np.arange(0.8e-6, 2.5e-6, 1e-9)
    expected = stops[np.argmax(difference(stops) <= 1e-3)]
    assert settled is not None
    assert abs(settled - expected) < 2 * PERIOD


def test_settle_time_is_none_when_unlocked():
    time, vctrl, reference, feedback = loop_record(lambda t: 0 * t, lambda t: 0.9 + 1e4 * t)
    assert lock.settle_time(time, vctrl, reference, feedback, PERIOD) is None


def test_supply_power_sign_and_scale():
    time = np.linspace(0, 1e-6, 1001)
    # ngspice reports current into the source's positive node, so a load reads negative
    analog = np.full_like(time, -10e-3)
    digital = np.full_like(time, -2e-3)
    power = lock.supply_power(time, 1.8, [analog, digital], 0.2e-6, 1e-6)
    assert abs(power - 21.6e-3) < 1e-9


def test_window_mean_needs_samples():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(lock.MeasureError):
        lock.window_mean(time, time, 2e-6, 3e-6)


def test_moduli_counts_oscillator_cycles():
    oscillator = np.arange(0, 2000) * 0.42e-9
    pattern = [23, 24, 24, 23, 25, 20, 28]
    feedback = oscillator[np.cumsum([3] + pattern)] + 0.1e-9
    counts = lock.moduli(oscillator, feedback)
    assert list(counts) == pattern
    assert len(set(counts)) == 5
