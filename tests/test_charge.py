from pathlib import Path

import numpy as np
import pytest

from muntin import charge
from muntin.charge import ChargeError

CASES = Path(__file__).parent / "cases" / "charge"


def pulses(time, reference, feedback, icp):
    """Pump current of an ideal tri-state detector: UP from ref to a late fdiv, DN the other way."""
    current = np.zeros_like(time)
    for ref, fb in zip(reference, feedback):
        if fb > ref:
            current[(time >= ref) & (time < fb)] = icp
        else:
            current[(time >= fb) & (time < ref)] = -icp
    return current


# modulator phase

def test_integer_channel_has_no_quantisation_phase():
    assert np.allclose(charge.quantisation_phase(23.0, 50), 0)


def test_quantisation_phase_spans_about_four_oscillator_periods():
    skip = charge.busiest_window(23.6, 200)
    phase = charge.quantisation_phase(23.6, 200, skip=skip)
    t_osc = 10e-9 / 23.6
    assert abs(phase.mean()) < 1e-15
    assert 3 * t_osc < np.ptp(phase) < 4.5 * t_osc


def test_quantisation_phase_follows_the_moduli():
    phase = charge.quantisation_phase(23.5, 4)
    t_osc = 10e-9 / 23.5
    moduli = charge.sequence(23.5, 4)
    # the edge after a long cycle moves later by the excess
    assert np.allclose(np.diff(phase), t_osc * (moduli[:-1] - 23.5))


# edges and decks

def test_pulse_pwl_refuses_bad_edges():
    with pytest.raises(ChargeError):
        charge.pulse_pwl([0.0, 10e-9], 1.8, 1e-9)
    with pytest.raises(ChargeError):
        charge.pulse_pwl([1e-9, 1.5e-9], 1.8, 1e-9)
    text = charge.pulse_pwl([1e-9, 11e-9], 1.8, 0.4e-9)
    assert text.count("1.8") == 4


def test_sweep_measures_the_last_cycle_of_each_step():
    steps = np.array([0.0, -1e-9, 1e-9])
    reference, feedback, measured = charge.sweep_edges(steps, hold=3, warm=2)
    assert np.allclose((feedback - reference)[measured], steps)
    assert list(measured) == [4, 7, 10]


def test_sweep_steps_alternate_about_zero():
    steps = charge.sweep_steps(0.3e-9, 0.1e-9)
    assert np.allclose(steps * 1e9, [0, -0.1, 0.1, -0.2, 0.2, -0.3, 0.3])


def test_unknown_corner_and_code_fail():
    with pytest.raises(ChargeError):
        charge.code_for("nokit")
    with pytest.raises(ChargeError):
        charge.bits(32)
    assert charge.bits(9) == [1, 0, 0, 1, 0]


def test_transient_deck_carries_both_clocks_and_the_code():
    text = charge.transient_deck("t", "h.spice", "n.spice", 1.8, 9, 0.9,
                                 [5e-9, 15e-9], [5.5e-9, 14.7e-9], 25e-9)
    assert "vc0 c0_s 0 1.8" in text and "vc1 c1_s 0 0" in text and "vc3 c3_s 0 1.8" in text
    assert "xpfd ref fdiv up upb dn dnb vddd 0 pfd" in text
    assert "5.500000e-09 0" in text and "1.470000e-08 0" in text


# charge per cycle

def test_cycle_charges_known_pulses():
    time = np.linspace(0, 45e-9, 45001)
    reference = np.array([10e-9, 20e-9, 30e-9])
    feedback = np.array([10.5e-9, 19.7e-9, 30e-9])
    current = pulses(time, reference, feedback, 230e-6)
    errors, charges = charge.cycle_charges(time, current, reference, feedback)
    assert np.allclose(errors * 1e9, [0.5, -0.3, 0.0])
    assert np.allclose(charges * 1e15, [115.0, -69.0, 0.0], atol=0.5)


def test_cycle_charges_without_a_nearby_fdiv_fail():
    time = np.linspace(0, 45e-9, 4501)
    with pytest.raises(ChargeError):
        charge.cycle_charges(time, np.zeros_like(time), np.array([10e-9, 20e-9]), np.array([14e-9, 24e-9]))
    with pytest.raises(ChargeError):
        charge.cycle_charges(time, np.zeros_like(time), np.array([44e-9]), np.array([44e-9]))


def test_measure_needs_its_vectors():
    with pytest.raises(ChargeError):
        charge.measure({"time": np.linspace(0, 1e-8, 10)}, 1.8, [0])


@pytest.mark.parametrize("early,late", [(220e-6, 240e-6), (240e-6, 220e-6)])
def test_fit_slopes_known_line(early, late):
    errors = np.arange(-2e-9, 2.01e-9, 0.1e-9)
    charges = np.where(errors < 0, early * errors, late * errors) - 5e-15
    slopes = charge.fit_slopes(errors, charges)
    assert slopes.early == pytest.approx(early, rel=1e-6)
    assert slopes.late == pytest.approx(late, rel=1e-6)
    assert slopes.offset == pytest.approx(-5e-15, rel=1e-6)
    assert slopes.zero_phase == pytest.approx(5e-15 / late, rel=1e-6)
    assert slopes.mismatch_pct() == pytest.approx(100 * (early / late - 1))
    assert slopes.mean_err_pct(230e-6) == pytest.approx(100 * (230 / 230 - 1), abs=1e-6)


def test_fit_slopes_needs_both_sides():
    errors = np.arange(0, 2e-9, 0.1e-9)
    with pytest.raises(ChargeError):
        charge.fit_slopes(errors, 230e-6 * errors)


def test_charge_error_removes_the_linear_part():
    errors = np.array([1e-9, -0.5e-9])
    assert np.allclose(charge.charge_error(errors, 230e-6 * errors + 2e-15, 230e-6), 2e-15)


@pytest.mark.parametrize("low,high", [(-0.12, 0.05), (-0.05, 0.12)])
def test_vdum_peak_keeps_the_sign(low, high):
    time = np.linspace(0, 10e-9, 5)
    vdum = np.array([0.9, 0.9 + low, 0.9, 0.9 + high, 0.9])
    peak = charge.vdum_peak({"time": time, "v(vdum)": vdum, "v(icp)": np.full(5, 0.9)}, 0)
    assert peak == pytest.approx(low if abs(low) > abs(high) else high)


# files

def test_read_dc_known_log():
    iup, idn = charge.read_dc((CASES / "dc.log").read_text())
    assert iup == pytest.approx(234.56e-6)
    assert idn == pytest.approx(231.22e-6)


@pytest.mark.parametrize("name", ["dc_garbled.log", "dc_missing.log"])
def test_read_dc_bad_log_fails(name):
    with pytest.raises(ChargeError):
        charge.read_dc((CASES / name).read_text())


def test_sequence_round_trip(tmp_path):
    errors = np.array([1e-9, -0.5e-9])
    charges = np.array([240e-15, -110e-15])
    charge.write_sequence(tmp_path / "s.csv", errors, charges, 230e-6)
    read = charge.read_sequence(tmp_path / "s.csv")
    known = charge.read_sequence(CASES / "sequence.csv")
    for ours, theirs in zip(read, known):
        assert np.allclose(ours, theirs)


@pytest.mark.parametrize("name", ["sequence_garbled.csv", "absent.csv"])
def test_read_sequence_bad_file_fails(name):
    with pytest.raises(ChargeError):
        charge.read_sequence(CASES / name)


def test_sweep_steps_put_fine_steps_first():
    steps = charge.sweep_steps(0.2e-9, 0.1e-9, fine_span=0.03e-9, fine_step=0.01e-9)
    assert np.allclose(steps * 1e9, [0, -0.01, 0.01, -0.02, 0.02, -0.1, 0.1, -0.2, 0.2])


@pytest.mark.parametrize("glitch", [-30e-15, 30e-15])
def test_departure_finds_a_glitch_near_zero(glitch):
    errors = np.concatenate([np.arange(-2e-9, -0.15e-9, 0.1e-9), [-5e-12, 5e-12],
                             np.arange(0.2e-9, 2.01e-9, 0.1e-9)])
    charges = 230e-6 * errors
    charges[np.argmin(np.abs(errors + 5e-12))] += glitch
    slopes = charge.fit_slopes(errors, charges)
    assert slopes.departure(errors, charges) == pytest.approx(glitch, rel=1e-3)


def test_nonlinear_error_leaves_only_the_bend():
    errors = np.linspace(-1e-9, 1e-9, 21)
    bend = np.where(errors < 0, 220e-6, 240e-6) * errors
    line = 230e-6 * errors + 3e-15
    assert np.allclose(charge.nonlinear_error(errors, line), 0, atol=1e-20)
    assert np.std(charge.nonlinear_error(errors, bend)) > 1e-15
    with pytest.raises(ChargeError):
        charge.nonlinear_error([1e-9, 1e-9, 1e-9], [1e-15, 2e-15, 3e-15])
