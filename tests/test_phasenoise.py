import numpy as np
import pytest

from muntin import phasenoise
from muntin.blockdeck import BlockError, Corner

PERIOD = 1 / 2.36e9


def test_kick_phases_step_evenly():
    times = phasenoise.kick_times(PERIOD, kicks=8)
    phases = (times / PERIOD) % 1.0
    steps = np.diff(phases) % 1.0
    assert steps == pytest.approx(np.full(7, 1 / 8), abs=1e-9)
    assert np.all(np.diff(times) > 2.5e-9)


def test_kick_source_carries_the_charge():
    line = phasenoise.kick_source([1e-9], charge=50e-15, edge=5e-12)
    values = [float(word) for word in line[line.index("(") + 1:line.index(")")].replace("+", " ").split()]
    time, volts = np.array(values[0::2]), np.array(values[1::2])
    # one volt is one milliampere through the kick's transconductance
    assert np.trapezoid(volts * 1e-3, time) == pytest.approx(50e-15, rel=1e-6)


def tank_pair(gain_of_phase, times, charge, stop, step=2e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * time / PERIOD
    kicked = phase.copy()
    for moment in times:
        centre = moment + 1.5 * phasenoise.KICK_EDGE
        cycle = (centre / PERIOD) % 1.0
        kicked += np.where(time > centre, gain_of_phase(cycle) * charge, 0.0)
    reference = {"scale": time, "v(tankp)": 1 + 0.6 * np.sin(phase), "v(tankn)": 1 - 0.6 * np.sin(phase)}
    moved = {"scale": time, "v(tankp)": 1 + 0.6 * np.sin(kicked), "v(tankn)": 1 - 0.6 * np.sin(kicked)}
    return reference, moved


def test_sensitivity_of_a_known_tank():
    times = phasenoise.kick_times(PERIOD, kicks=8, start=5e-9)
    # a kick at the crossing advances most, one at the peak does nothing, one at the opposite crossing retards
    shape = lambda cycle: 2e10 * np.cos(2 * np.pi * cycle)
    reference, moved = tank_pair(shape, times, 50e-15, times[-1] + 4e-9)
    phases, gains, period = phasenoise.sensitivity(reference, moved, times)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    # the sine's rising crossing is at phase 0, so the kick phases are the cycle phases
    expected = shape(phases)
    assert gains == pytest.approx(expected, abs=0.03 * 2e10)
    assert np.ptp(gains) > 3e10


def test_sensitivity_refuses_kicks_spaced_on_another_period():
    # the channel's period against a tank 0.09 % slower, as at ff_hot_low
    times = phasenoise.kick_times(PERIOD / 1.0009, start=5e-9)
    shape = lambda cycle: 2e10 * np.cos(2 * np.pi * cycle)
    reference, moved = tank_pair(shape, times, 50e-15, times[-1] + 4e-9)
    with pytest.raises(BlockError, match="unsampled"):
        phasenoise.sensitivity(reference, moved, times)
    times = phasenoise.kick_times(PERIOD, start=5e-9)
    reference, moved = tank_pair(shape, times, 50e-15, times[-1] + 4e-9)
    phases, gains, _ = phasenoise.sensitivity(reference, moved, times)
    assert phasenoise.periodic_mean(phases, gains) == pytest.approx(0, abs=0.01 * 2e10)


def test_reference_period_of_a_written_tank(tmp_path):
    time = np.arange(0, 60e-9, 2e-12)
    phase = 2 * np.pi * time / PERIOD
    rows = [f"{t:.6e} {1 + 0.6 * np.sin(x):.6f} {1 - 0.6 * np.sin(x):.6f} 0" for t, x in zip(time, phase)]
    (tmp_path / phasenoise.REFERENCE_FILE).write_text("time v(tankp) v(tankn) v(clk)\n" + "\n".join(rows) + "\n")
    assert phasenoise.reference_period(tmp_path) == pytest.approx(PERIOD, rel=1e-5)
    flat = [f"{t:.6e} 1.0 1.0 0" for t in time]
    (tmp_path / phasenoise.REFERENCE_FILE).write_text("time v(tankp) v(tankn) v(clk)\n" + "\n".join(flat) + "\n")
    with pytest.raises(BlockError, match="did not run"):
        phasenoise.reference_period(tmp_path)
    (tmp_path / phasenoise.REFERENCE_FILE).unlink()
    with pytest.raises(BlockError):
        phasenoise.reference_period(tmp_path)


def test_sensitivity_refuses_runs_that_do_not_pair():
    times = phasenoise.kick_times(PERIOD, kicks=4, start=5e-9)
    reference, moved = tank_pair(lambda cycle: 0.0, times, 50e-15, 25e-9)
    short = {name: values[: values.size // 2] for name, values in moved.items()}
    with pytest.raises(BlockError, match="do not pair"):
        phasenoise.sensitivity(reference, short, times)


def test_periodic_mean_and_interpolation():
    phases = np.array([0.75, 0.0, 0.25, 0.5])
    values = np.cos(2 * np.pi * phases) + 2
    assert phasenoise.periodic_mean(phases, values) == pytest.approx(2.0)
    assert phasenoise.periodic_interp(phases, values, [0.875, 1.125]) == pytest.approx([2.5, 2.5])


def test_estimate_of_white_noise_and_its_flicker_corner():
    kick_phases = np.linspace(0, 1, 32, endpoint=False)
    gains = 1e11 * (0.2 + np.cos(2 * np.pi * kick_phases))
    bias_phases = np.linspace(0, 1, 16, endpoint=False)
    frequency = np.logspace(3, 10, 36)
    white, flicker = 1e-22, 1e-17
    densities = np.tile(white + flicker / frequency, (16, 1))
    found = phasenoise.estimate(kick_phases, gains, bias_phases, frequency, densities, 2.36e9)
    mean_square = 1e22 * (0.04 + 0.5)
    expected = 10 * np.log10(mean_square * white / (2 * (2 * np.pi * 1e6) ** 2))
    assert found.white_dbc == pytest.approx(expected, abs=0.05)
    assert found.isf_rms == pytest.approx(np.sqrt(mean_square), rel=1e-3)
    assert found.isf_mean == pytest.approx(0.2e11, rel=1e-3)
    # (mean h)^2 * flicker / f = mean(h^2) * white at the corner, less the excess above 10 mhz
    corner = 0.04 * flicker / (0.54 * white)
    assert found.corner_hz == pytest.approx(corner, rel=0.1)
    assert found.phase_noise_dbc > found.white_dbc


def test_estimate_needs_the_carrier_in_the_sweep():
    frequency = np.logspace(3, 8, 26)
    with pytest.raises(BlockError, match="carrier"):
        phasenoise.estimate([0, 0.5], [1, 1], [0, 0.5], frequency, np.ones((2, 26)), 2.36e9)


def test_edge_jitter_of_white_noise_and_a_ramp_slew():
    frequency = np.logspace(6, 10, 401)
    density = np.full(frequency.size, 1e-9)
    jitter = phasenoise.edge_jitter(frequency, density, 1e10)
    assert jitter == pytest.approx(1e-9 * np.sqrt(1e10 - 1e6) / 1e10, rel=1e-3)
    time = np.arange(0, 10e-9, 1e-12)
    ramp = (time % 1e-9) * 2e9
    assert phasenoise.slew(time, ramp, 0.9, 0) == pytest.approx(2e9, rel=1e-6)
    with pytest.raises(BlockError):
        phasenoise.edge_jitter(frequency, density, -1e10)


def test_decks_hold_the_tank_and_switch_the_kicks():
    corner = Corner("h", "n", ".", 1.8)
    text, times = phasenoise.isf_deck(corner, 6, 2, PERIOD)
    assert text.index("alter @gkick[gain] = 0") < text.index("alter @gkick[gain] = 1m")
    assert len(times) == phasenoise.KICKS
    text, _ = phasenoise.isf_deck(corner, 6, 2, PERIOD, kicked=False)
    assert text.count("tran ") == 1
    assert phasenoise.KICKED_FILE not in text
    text = phasenoise.noise_deck(corner, 6, 2, [1.0, 1.6], [1.0, 0.4])
    assert text.count("noise v(tankp,tankn)") == 2
    assert text.count("noise v(clk)") == 1
    assert "rholdp holdp tankp 0.1 noisy=0" in text
