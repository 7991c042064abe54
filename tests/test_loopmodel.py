import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from muntin import lock, loopmodel
from muntin.loopmodel import Loop, ModelError
from muntin.mash import sequence
from muntin.rtlparams import ParameterError

CASES = Path(__file__).parent / "cases" / "rtlparams"

# second-order loop: C1 and R1 alone, fn about 32 kHz and zeta 0.7
ICP, KVCO, N, C1 = 10e-6, 100e6, 24.0, 1e-9
K = ICP * KVCO / N
OMEGA_N = math.sqrt(K / C1)
ZETA = 0.7
R1 = 2 * ZETA / (OMEGA_N * C1)


def second_order(**options):
    return Loop(icp=ICP, r1=R1, c1=C1, c2=0, r3=0, c3=0, kvco=KVCO, n=N, **options)


def typical():
    return Loop(icp=232e-6, r1=6e3, c1=185e-12, c2=2.1e-12, r3=5.1e3, c3=0.4e-12,
                varactor=2.2e-12, kvco=101.6e6, n=23.6)


# frequency domain

def test_second_order_crossover_and_margin_in_closed_form():
    tau = R1 * C1
    omega = math.sqrt((K**2 * tau**2 + math.sqrt(K**4 * tau**4 + 4 * C1**2 * K**2)) / (2 * C1**2))
    delay = 5e-9 + 1e-9
    loop = second_order()
    fc = loopmodel.crossover(loop)
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-9)
    margin = math.degrees(math.atan(omega * tau) - omega * delay)
    assert loopmodel.phase_margin(loop) == pytest.approx(margin, abs=1e-6)


def test_margin_counts_each_delay():
    plain = loopmodel.phase_margin(second_order(divider_delay=0, sampling_delay=0))
    delayed = loopmodel.phase_margin(second_order(divider_delay=0, sampling_delay=1e-6))
    fc = loopmodel.crossover(second_order())
    assert plain - delayed == pytest.approx(360 * fc * 1e-6, rel=1e-9)


def test_third_order_impedance_against_its_polynomial():
    loop = typical()
    c3 = loop.c_vctrl
    f = np.array([1e4, 3e5, 2e6, 3e7])
    s = 2j * np.pi * f
    a0 = loop.c1 + loop.c2 + c3
    a1 = loop.r1 * loop.c1 * (loop.c2 + c3) + loop.r3 * c3 * (loop.c1 + loop.c2)
    a2 = loop.r1 * loop.r3 * loop.c1 * loop.c2 * c3
    expected = (1 + s * loop.r1 * loop.c1) / (s * (a0 + a1 * s + a2 * s**2))
    assert np.allclose(loopmodel.impedance(loop, f), expected, rtol=1e-12)


def test_typical_loop_is_near_its_hand_figures():
    loop = typical()
    fc = loopmodel.crossover(loop)
    # Icp R1 Kvco / (2 pi N) is 953 kHz, and the poles above it lower fc a little
    assert 0.85e6 < fc < 0.96e6
    assert 60 < loopmodel.phase_margin(loop) < 70


def test_crossover_is_not_the_grid_point():
    loop = typical()
    fc = loopmodel.crossover(loop)
    assert abs(loopmodel.open_loop(loop, fc)) == pytest.approx(1, abs=1e-9)


def test_filter_c2_ten_times_too_large_loses_margin():
    good = typical()
    bad = Loop(**{**good.__dict__, "c2": 10 * good.c2})
    assert loopmodel.phase_margin(bad) < 55 < loopmodel.phase_margin(good)


@pytest.mark.parametrize("field, value", [("icp", -1e-6), ("c1", 0.0), ("kvco", float("nan")), ("r3", -1.0)])
def test_garbled_parameters_raise(field, value):
    values = {**typical().__dict__, field: value}
    with pytest.raises(ModelError):
        Loop(**values)


def test_loop_too_slow_for_the_search_raises():
    with pytest.raises(ModelError):
        loopmodel.crossover(Loop(icp=1e-12, r1=1.0, c1=1e-6, c2=0, r3=0, c3=0, kvco=1.0, n=24))


# time domain

def test_preset_phase_follows_the_second_order_step():
    loop = second_order()
    e0 = 1e-9
    run = loopmodel.simulate(loop, 3000, phase=e0)
    t = run.times
    damped = OMEGA_N * math.sqrt(1 - ZETA**2)
    expected = e0 * np.exp(-ZETA * OMEGA_N * t) * (
        np.cos(damped * t) - ZETA / math.sqrt(1 - ZETA**2) * np.sin(damped * t))
    assert np.max(np.abs(run.residual - expected)) < 0.01 * e0
    assert run.residual.min() < -0.03 * e0


def test_preset_voltage_follows_the_second_order_formula():
    loop = second_order()
    v0 = 1e-3
    run = loopmodel.simulate(loop, 3000, vctrl=v0)
    t = run.times
    damped = OMEGA_N * math.sqrt(1 - ZETA**2)
    expected = -KVCO * loop.ref_period * v0 / N * np.exp(-ZETA * OMEGA_N * t) * np.sin(damped * t) / damped
    scale = np.max(np.abs(expected))
    assert np.max(np.abs(run.residual - expected)) < 0.01 * scale
    # a high control voltage runs the oscillator fast, so fdiv comes early
    assert run.residual[50] < 0


def test_third_order_preset_against_the_continuous_loop():
    loop = Loop(**{**typical().__dict__, "divider_delay": 0.0})
    c3 = loop.c_vctrl
    a0 = loop.c1 + loop.c2 + c3
    a1 = loop.r1 * loop.c1 * (loop.c2 + c3) + loop.r3 * c3 * (loop.c1 + loop.c2)
    a2 = loop.r1 * loop.r3 * loop.c1 * loop.c2 * c3
    k = loop.icp * loop.kvco / loop.n
    # E(s) = e0 / (s (1 + G)) with G = k Z / s, no delay
    numerator = np.polymul([1e-9], [a2, a1, a0, 0])
    denominator = np.polyadd([a2, a1, a0, 0, 0], [k * loop.r1 * loop.c1, k])
    run = loopmodel.simulate(loop, 300, phase=1e-9)
    _, expected = signal.impulse((numerator, denominator), T=run.times)
    difference = np.sqrt(np.mean((run.residual - expected) ** 2)) / np.sqrt(np.mean(expected**2))
    # the pulses sample the phase, which the continuous loop leaves out
    assert difference < 0.05


def test_static_offset_sets_the_final_mean():
    run = loopmodel.simulate(typical(), 600, phase=1e-9, offset=50e-12)
    assert run.residual[-50:].mean() == pytest.approx(50e-12, abs=0.5e-12)


def test_sink_on_vctrl_is_replaced_by_the_pump():
    loop = typical()
    sink = 6e-6
    run = loopmodel.simulate(loop, 1500, phase=1e-9, sink=sink)
    # the pump must give sink * T a cycle, so fdiv lags by that charge over icp
    assert run.residual[-50:].mean() == pytest.approx(sink * loop.ref_period / loop.icp, rel=0.01)
    # vctrl at the edges sits still, below its mean by the sink's ripple over C3
    assert np.ptp(run.vctrl[-50:]) < 1e-5
    assert -5e-3 < run.vctrl[-1] < 0


def test_sink_per_cycle_of_one_value_is_the_steady_sink():
    loop = typical()
    steady = loopmodel.simulate(loop, 400, phase=1e-9, sink=6e-6)
    per_cycle = loopmodel.simulate(loop, 400, phase=1e-9, sink=np.full(400, 6e-6))
    assert np.array_equal(steady.residual, per_cycle.residual)


def test_drift_met_by_its_preset_leaves_no_error():
    # a steady drift of df is cancelled by a control voltage df / kvco lower
    loop = typical()
    drift = 2e6
    run = loopmodel.simulate(loop, 300, vctrl=-drift / loop.kvco, drift=drift)
    assert np.max(np.abs(run.residual)) < 1e-13


def test_drift_step_is_integrated_away():
    # the type-II loop ends at zero error with vctrl lowered by df / kvco
    loop = typical()
    cycles, drift = 1500, np.zeros(1500)
    drift[100:] = 1e6
    run = loopmodel.simulate(loop, cycles, drift=drift)
    assert np.max(np.abs(run.residual[:100])) < 1e-15
    # a faster oscillator pulls fdiv early, so the residual goes negative
    assert run.residual[100:200].min() < -50e-12
    assert abs(run.residual[-50:].mean()) < 1e-12
    assert run.vctrl[-1] == pytest.approx(-1e6 / loop.kvco, rel=0.01)


def test_disturbances_of_the_wrong_length_raise():
    with pytest.raises(ModelError):
        loopmodel.simulate(typical(), 100, sink=np.zeros(99))
    with pytest.raises(ModelError):
        loopmodel.simulate(typical(), 100, drift=np.full(100, np.nan))


def test_residual_matches_the_lock_measure_with_the_modulator():
    loop = typical()
    cycles = 300
    run = loopmodel.simulate(loop, cycles, phase=1e-9, moduli=sequence(loop.n, cycles))
    reference = 5e-9 + run.times
    feedback = reference + run.error
    measured = lock.phase_residual(reference, feedback, loop.ref_period / loop.n, loop.n)
    assert measured.first_slip is None
    assert np.allclose(measured.values, run.residual, atol=1e-15)
    assert np.ptp(run.error - run.residual) > 0.5e-9


def test_linear_pump_residual_ignores_the_modulator():
    loop = typical()
    plain = loopmodel.simulate(loop, 300, phase=1e-9)
    modulated = loopmodel.simulate(loop, 300, phase=1e-9, moduli=sequence(loop.n, 300))
    assert np.max(np.abs(plain.residual - modulated.residual)) < 5e-12


def test_model_agrees_with_itself_and_not_with_a_slower_loop():
    loop = typical()
    run = loopmodel.simulate(loop, 230, phase=1e-9, vctrl=-2e-3)
    shifted = run.residual + 51e-12
    assert loopmodel.step_err_pct(loop, run.times, shifted, 1e-9, -2e-3) == pytest.approx(0, abs=1e-6)
    slow = Loop(**{**loop.__dict__, "icp": loop.icp * 0.7})
    assert loopmodel.step_err_pct(slow, run.times, run.residual, 1e-9, -2e-3) > 20


def test_slip_raises():
    with pytest.raises(ModelError):
        loopmodel.simulate(typical(), 100, phase=6e-9)


def test_missing_modulator_cycles_raise():
    with pytest.raises(ModelError):
        loopmodel.simulate(typical(), 100, moduli=sequence(23.6, 50))


# settling and lock time

def test_settle_time_of_a_known_decay():
    times = np.arange(400) * 10e-9
    residual = 1e-9 * np.exp(-times / 0.5e-6) + 20e-12
    # 1 ns e^(-t/0.5 us) falls through 50 ps at 0.5 us ln 20 = 1.498 us
    assert loopmodel.settle_time(times, residual) == pytest.approx(1.50e-6, abs=10.1e-9)
    assert loopmodel.settle_time(times, -residual) == pytest.approx(1.50e-6, abs=10.1e-9)


def test_settle_time_matches_the_lock_judgement():
    loop = typical()
    cycles = 400
    run = loopmodel.simulate(loop, cycles, phase=1e-9, moduli=sequence(loop.n, cycles))
    reference = 5e-9 + run.times
    time = np.linspace(0, reference[-1] + 5e-9, 2000)
    judged = lock.judge_residual(time, np.full_like(time, 0.9), reference, reference + run.error,
                                 loop.ref_period / loop.n, loop.n)
    assert judged.settled
    assert loopmodel.settle_time(run.times, run.residual) + 5e-9 == pytest.approx(judged.settle)


def test_unsettled_run_raises():
    times = np.arange(100) * 10e-9
    with pytest.raises(ModelError):
        loopmodel.settle_time(times, 1e-9 * np.cos(times / 50e-9))


def test_lock_time_adds_the_sequence_and_the_settling():
    loop = typical()
    settling = loopmodel.settle(loop, 1e-9, 0.0)
    total = loopmodel.lock_time(CASES / "pll_pkg.sv", loop, 1e-9, 0.0)
    assert total == pytest.approx(9162 * 10e-9 + settling)
    assert 0.8e-6 < settling < 2.0e-6


def test_lock_time_without_the_package_raises(tmp_path):
    with pytest.raises(ParameterError):
        loopmodel.lock_time(tmp_path / "pll_pkg.sv", typical(), 1e-9, 0.0)


# preset of each filter node

def test_node_preset_of_equal_voltages_is_the_common_preset():
    loop = typical()
    common = loopmodel.simulate(loop, 120, phase=0.5e-9, vctrl=-3e-3)
    nodes = loopmodel.simulate(loop, 120, phase=0.5e-9, vctrl={"c1top": -3e-3, "icp": -3e-3, "vctrl": -3e-3})
    assert np.allclose(common.residual, nodes.residual, rtol=0, atol=1e-18)


def test_charge_on_vctrl_alone_leaves_a_small_phase_kick():
    loop = typical()
    # 15 mV on the control node alone is 38 fC, which R3 shares out within a few cycles
    alone = loopmodel.simulate(loop, 200, vctrl={"c1top": 0.0, "icp": 0.0, "vctrl": 15e-3})
    common = loopmodel.simulate(loop, 200, vctrl=15e-3)
    assert 0 < np.max(np.abs(alone.residual)) < 0.2 * np.max(np.abs(common.residual))
    assert alone.vctrl[0] > 10e-3 and abs(alone.vctrl[20]) < 2e-3


def test_node_preset_needs_every_node():
    with pytest.raises(ModelError):
        loopmodel.simulate(typical(), 20, vctrl={"c1top": 0.0, "icp": 0.0})
    with pytest.raises(ModelError):
        loopmodel.simulate(typical(), 20, vctrl={"c1top": 0.0, "icp": 0.0, "vctrl": float("nan")})


def test_half_the_pump_current_misses_the_agreement_on_a_half_nanosecond_step():
    loop = typical()
    nodes = {"c1top": 2e-3, "icp": 2.5e-3, "vctrl": 4e-3}
    run = loopmodel.simulate(loop, 160, phase=0.6e-9, vctrl=nodes)
    right = loopmodel.model_residual(loop, run.times, 0.6e-9, nodes)
    assert lock.agreement(run.times, run.residual, right) == pytest.approx(0, abs=1e-6)
    half = Loop(**{**loop.__dict__, "icp": loop.icp / 2})
    wrong = loopmodel.model_residual(half, run.times, 0.6e-9, nodes)
    assert lock.agreement(run.times, run.residual, wrong) > 20

