import csv
import math

import numpy as np
import pytest
from scipy.signal import welch

from muntin import loopmodel, noise, spur
from muntin.loopmodel import Loop, ModelError
from muntin.mash import sequence

REF_HZ = 100e6
CHANNEL = 23.6
T_OSC = 1 / REF_HZ / CHANNEL


def typical(**options):
    return Loop(icp=232e-6, r1=6e3, c1=185e-12, c2=2.1e-12, r3=5.1e3, c3=0.4e-12,
                varactor=2.2e-12, kvco=101.6e6, n=CHANNEL, **options)


def test_modulator_displacement_against_a_time_domain_run():
    moduli = sequence(CHANNEL, 2**16)
    displacement = T_OSC * np.cumsum(moduli - CHANNEL)
    bins, measured = welch(displacement, fs=REF_HZ, nperseg=2048)
    closed = 2 * T_OSC**2 / 12 * (2 * np.sin(np.pi * bins / REF_HZ)) ** 4 / REF_HZ
    keep = (bins > 1e6) & (bins < 40e6)
    assert np.mean(measured[keep] / closed[keep]) == pytest.approx(1, abs=0.05)
    # the one-sided density integrates to the variance, T_osc^2 (1 + 4 + 1) / 12
    assert np.var(displacement) == pytest.approx(T_OSC**2 / 2, rel=0.05)


def test_modulator_jitter_against_the_cycle_by_cycle_loop():
    loop = typical(divider_delay=0)
    drop, record = 300, 4096
    run = loopmodel.simulate(loop, drop + record, moduli=sequence(CHANNEL, drop + record))
    phase = 2 * np.pi * loop.f_osc * run.displacement[drop:]
    bins, density = welch(phase, fs=REF_HZ, nperseg=512)
    keep = (bins >= 400e3) & (bins <= 40e6)
    measured = math.sqrt(np.trapezoid(density[keep], bins[keep])) / (2 * np.pi * loop.f_osc)
    grid = np.geomspace(400e3, 40e6, 2000)
    model = noise.jitter_of(loop, grid, noise.modulator(loop, grid))
    # a single sideband would read 29 % low
    assert model == pytest.approx(measured, rel=0.1)


def mismatched_run(late_slope, cycles):
    loop = typical()
    errors = np.linspace(-2e-9, 2e-9, 81)
    table = spur.ChargeTable(errors, np.where(errors > 0, late_slope, 1.0) * loop.icp * errors)
    moduli = sequence(CHANNEL, cycles)
    return loop, loopmodel.simulate(loop, cycles, moduli=moduli), \
        loopmodel.simulate(loop, cycles, moduli=moduli, charge=table)


def test_folded_noise_against_the_cycle_by_cycle_loop():
    drop, record = 300, 4096
    loop, linear, mismatched = mismatched_run(1.1, drop + record)
    extra = 2 * np.pi * loop.f_osc * (mismatched.displacement - linear.displacement)[drop:]
    bins, density = welch(extra, fs=REF_HZ, nperseg=512)
    keep = (bins >= 400e3) & (bins <= 40e6)
    measured = math.sqrt(np.trapezoid(density[keep], bins[keep])) / (2 * np.pi * loop.f_osc)
    charges = (mismatched.charge - loop.icp * mismatched.error)[drop:]
    grid = np.geomspace(400e3, 40e6, 2000)
    model = noise.jitter_of(loop, grid, noise.folded(loop, grid, charges))
    assert model == pytest.approx(measured, rel=0.25)


def test_extended_charges_follow_a_known_pump():
    loop, _, mismatched = mismatched_run(1.1, 260)
    errors = mismatched.error[60:]
    charges = (mismatched.charge - loop.icp * mismatched.error)[60:]
    extended = noise.extend_charges(errors, charges, CHANNEL, 0.0, REF_HZ, cycles=1000)
    moduli = sequence(CHANNEL, 1001)
    phase = np.concatenate([[0.0], np.cumsum(moduli[:-1] - CHANNEL)]) * T_OSC
    assert np.allclose(extended, 0.1 * loop.icp * np.maximum(phase[1:], 0), atol=1e-19)


def test_extension_of_garbled_charges_raises():
    with pytest.raises(ModelError):
        noise.extend_charges(np.zeros(100), np.zeros(100), CHANNEL, 0.0, REF_HZ)
    with pytest.raises(ModelError):
        noise.extend_charges(np.ones(100) * 1e-10, np.ones(99), CHANNEL, 0.0, REF_HZ)


def test_charge_spectrum_of_white_charge():
    rng = np.random.default_rng(7)
    sigma = 10e-15
    charges = rng.normal(0, sigma, 4000) + 3e-15
    density = noise.charge_spectrum(charges, REF_HZ, np.array([2e6, 10e6, 30e6]))
    assert np.allclose(density, 2 * sigma**2 * REF_HZ, rtol=0.25)
    assert noise.charge_spectrum(charges, REF_HZ, np.array([10e3]))[0] == pytest.approx(
        2 * sigma**2 * REF_HZ, rel=0.5)


@pytest.mark.parametrize("charges", [np.ones(10) * 1e-15, np.array([1e-15] * 100 + [np.nan])])
def test_short_or_garbled_charge_sequence_raises(charges):
    with pytest.raises(ModelError):
        noise.folded(typical(), np.array([1e5]), charges)


def test_pump_current_inside_the_loop():
    loop = typical()
    assert abs(noise.current_transfer(loop, 1e3)) == pytest.approx(2 * np.pi * CHANNEL / loop.icp, rel=0.01)


def test_edge_jitter_inside_the_loop():
    loop = typical()
    sigma = 1e-12
    expected = (2 * np.pi * loop.f_osc) ** 2 * 2 * sigma**2 / REF_HZ
    assert noise.edges(loop, np.array([1e3]), sigma)[0] == pytest.approx(expected, rel=0.01)


def test_oscillator_outside_the_loop_is_free_running():
    loop = typical()
    spectrum = noise.oscillator(loop, np.array([30e6]), -112.0, flicker_corner_hz=100e3)
    free = 2 * 10 ** (-11.2) * (1e6 / 30e6) ** 2 * (1 + 100e3 / 30e6)
    assert spectrum[0] == pytest.approx(free, rel=0.05)


def test_oscillator_is_suppressed_well_inside_the_loop():
    loop = typical()
    low = noise.oscillator(loop, np.array([10e3]), -112.0)[0]
    free = 2 * 10 ** (-11.2) * 100**2
    assert low < free / 1e3


def test_r1_noise_reaches_vctrl_whole_without_c2():
    loop = Loop(icp=100e-6, r1=10e3, c1=100e-12, c2=0, r3=0, c3=0, kvco=100e6, n=CHANNEL)
    f = np.array([3e5, 3e6])
    thermal = 4 * 1.380649e-23 * 300.15 * 10e3
    expected = thermal * np.abs(noise.vctrl_transfer(loop, f)) ** 2
    assert np.allclose(noise.resistor_r1(loop, f), expected, rtol=1e-9)


def test_r3_noise_is_shunted_by_c3_far_above_its_pole():
    loop = typical()
    f = np.array([2e9])
    ratio = noise.resistor_r3(loop, f)[0] / (4 * 1.380649e-23 * 300.15 * loop.r3
                                              * abs(noise.vctrl_transfer(loop, f)[0]) ** 2)
    assert ratio < 1e-3


def test_thermal_noise_of_one_kilohm():
    assert noise._thermal(1e3, 26.85) == pytest.approx(1.656e-17, rel=1e-3)


def test_sum_adds_every_source_in_power():
    loop = typical()
    sources = noise.Sources(charges=np.tile([1e-15, -2e-15, 0.5e-15, 0.0], 50), l_1mhz_dbc=-112.0,
                            flicker_corner_hz=100e3, pump_psd=1e-23, pump_duty=0.1, edge_rms_s=0.3e-12)
    result = noise.noise_sum(loop, sources)
    assert set(result.jitter) == {"modulator", "folded", "oscillator", "pump", "r1", "r3", "edges"}
    assert result.total_jitter == pytest.approx(math.sqrt(sum(v**2 for v in result.jitter.values())))
    assert 0.5e-12 < result.jitter["modulator"] < 2e-12
    assert any(line.startswith("jitter_ps = ") for line in noise.report_lines(result))


def test_empty_sum_raises():
    with pytest.raises(ModelError):
        noise.noise_sum(typical(), noise.Sources(modulator=False, resistors=False))


def test_csv_has_every_source_and_the_total(tmp_path):
    loop = typical()
    result = noise.noise_sum(loop, noise.Sources(l_1mhz_dbc=-112.0), offsets=np.array([1e4, 1e6]))
    path = tmp_path / "noise.csv"
    noise.write_csv(path, result)
    rows = list(csv.reader(path.open()))
    assert rows[0] == ["offset_hz", "modulator", "oscillator", "r1", "r3", "total"]
    total = 10 * math.log10(sum(10 ** (float(value) / 10) for value in rows[2][1:5]))
    assert float(rows[2][5]) == pytest.approx(total, abs=0.01)


def test_conduction_duty():
    # an integer channel leaves only the offset and the reset pulse
    assert noise.conduction_duty(24.0, 0.6e-9, 0.25e-9, REF_HZ) == pytest.approx(0.085)
    assert noise.conduction_duty(24.0, -0.6e-9, 0.25e-9, REF_HZ) == pytest.approx(0.085)
    # the modulator's quantisation phase averages about 0.19 ns in magnitude at 23.6
    fractional = noise.conduction_duty(CHANNEL, 0.0, 0.25e-9, REF_HZ)
    assert 0.042 < fractional < 0.046
