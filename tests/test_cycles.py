import numpy as np
import pytest

from muntin import cycles
from muntin.lock import MeasureError

T_OSC = 1 / 2.36e9
VDD = 1.8


def divided(moduli, start=1.3e-9, delay=0.0):
    """Tank crossings and fdiv edges of a divider that counts the given moduli."""
    total = int(sum(moduli)) + 5
    crossings = start + T_OSC * np.arange(total)
    feedback = crossings[np.concatenate([[1], 1 + np.cumsum(moduli)])] + delay
    return crossings, feedback


def p_bits(time, feedback, moduli, settle=150e-12):
    """p[3:0] that the modulator writes just after each fdiv edge for the next interval."""
    waves = np.zeros((cycles.P_BITS, time.size))
    value = moduli[0] - cycles.MODULUS_BASE
    written = [(time[0], value)]
    for edge, modulus in zip(feedback, moduli[1:]):
        written.append((edge + settle, modulus - cycles.MODULUS_BASE))
    for at, value in written:
        for bit in range(cycles.P_BITS):
            waves[bit, time >= at] = VDD * ((value >> bit) & 1)
    return list(waves)


# counts

def test_counts_of_a_known_pattern():
    moduli = [24, 23, 25, 22, 24, 24, 23]
    crossings, feedback = divided(moduli, delay=0.4 * T_OSC)
    assert list(cycles.counts(crossings, feedback)) == moduli


def test_counts_near_a_crossing():
    # fdiv edges on either side of a crossing, as a delay that moves with the modulus gives
    moduli = [24, 23, 25, 22]
    crossings, feedback = divided(moduli)
    feedback = feedback + np.array([0.02, -0.02, 0.02, -0.02, 0.02]) * T_OSC
    assert list(cycles.counts(crossings, feedback)) == moduli


def test_counts_refuse_a_ragged_interval():
    crossings, feedback = divided([24, 23, 25])
    feedback[2] += 0.5 * T_OSC
    with pytest.raises(MeasureError):
        cycles.counts(crossings, feedback)


def test_counts_refuse_an_edge_outside_the_crossings():
    crossings, feedback = divided([24, 23])
    with pytest.raises(MeasureError):
        cycles.counts(crossings, np.append(feedback, crossings[-1] + T_OSC))


# moduli and count errors

def test_moduli_read_from_p():
    moduli = [24, 23, 25, 22, 24, 27]
    _, feedback = divided(moduli)
    time = np.arange(0, feedback[-1] + 1e-9, 5e-12)
    read = cycles.moduli(time, p_bits(time, feedback, moduli + [20]), feedback, VDD)
    assert list(read) == moduli + [20]


def test_moduli_refuse_a_bit_between_levels():
    moduli = [24, 23, 25]
    _, feedback = divided(moduli)
    time = np.arange(0, feedback[-1] + 1e-9, 5e-12)
    bits = p_bits(time, feedback, moduli + [24])
    bits[1] = np.full(time.size, VDD / 2)
    with pytest.raises(MeasureError):
        cycles.moduli(time, bits, feedback, VDD)


def test_moduli_refuse_three_bits():
    _, feedback = divided([24, 23])
    time = np.arange(0, feedback[-1] + 1e-9, 5e-12)
    with pytest.raises(MeasureError):
        cycles.moduli(time, p_bits(time, feedback, [24, 23, 24])[:3], feedback, VDD)


def test_a_miscounted_cycle_is_caught():
    moduli = [24, 23, 25, 22, 24]
    crossings, feedback = divided([24, 23, 26, 22, 24])
    counted = cycles.counts(crossings, feedback)
    assert cycles.count_errors(counted, moduli + [23]) == 1
    assert cycles.count_errors(cycles.counts(*divided(moduli)), moduli + [23]) == 0


def test_moduli_one_cycle_late_are_caught():
    moduli = [24, 23, 25, 22, 24, 23]
    counted = cycles.counts(*divided(moduli))
    assert cycles.count_errors(counted, [23] + moduli) == 6


def test_count_errors_refuse_unequal_records():
    with pytest.raises(MeasureError):
        cycles.count_errors([24, 23], [24, 23])


# correction

def test_final_level_of_a_ramp():
    time = np.linspace(0, 120e-9, 12001)
    vctrl = 0.9 + 2e-3 * time / 100e-9
    level = cycles.final_level(time, vctrl, 110e-9, 10e-9)
    assert level == pytest.approx(0.9 + 2e-3 * 1.05, abs=1e-7)
    assert cycles.final_level(time, vctrl[::-1], 110e-9, 10e-9) == pytest.approx(0.9 + 2e-3 * 0.15, abs=1e-7)


def test_final_level_refuses_a_cycle_outside_the_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        cycles.final_level(time, np.zeros_like(time), 105e-9, 10e-9)


def test_final_level_refuses_unequal_vectors():
    with pytest.raises(MeasureError):
        cycles.final_level(np.linspace(0, 1e-7, 11), np.zeros(10), 5e-8, 1e-8)


def test_sign_in_both_orders():
    assert cycles.sign_ok(-1e-3, 2e-3)
    assert not cycles.sign_ok(2e-3, -1e-3)
    assert not cycles.sign_ok(-1e-3, -2e-3)
    assert not cycles.sign_ok(1e-3, 2e-3)


def test_sign_refuses_a_missing_figure():
    with pytest.raises(MeasureError):
        cycles.sign_ok(float("nan"), 1e-3)
