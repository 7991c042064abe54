import subprocess
from pathlib import Path

import numpy as np
import pytest

from muntin import lock, loopdeck, phasedomain
from muntin.lock import MeasureError
from muntin.mash import LATENCY, mash111, sequence, state_after
from muntin.rawfile import read_raw

ROOT = Path(__file__).resolve().parents[1]
VOLTAGES = np.array([0.45, 0.675, 0.9, 1.125, 1.35])
FREQUENCIES = np.array([2.30e9, 2.33e9, 2.36e9, 2.38e9, 2.40e9])
VDD = 1.8


# reduced top netlist

def test_reduced_top_drops_the_oscillator_and_divider():
    text = phasedomain.reduced_top((ROOT / "spice/pll_analog.spice").read_text())
    for cell in phasedomain.REPLACED:
        assert f" {cell}\n" not in text
    for net in ("tankp", "tankn", " clk "):
        assert net not in text
    assert "cw_fdiv fdiv" in text
    assert "xpump up upb dn dnb" in text
    assert text.rstrip().endswith(".ends pll_analog")


def test_reduced_top_refuses_a_netlist_without_the_divider():
    text = (ROOT / "spice/pll_analog.spice").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("xmmd"))
    with pytest.raises(phasedomain.ModelError):
        phasedomain.reduced_top(garbled)


# tuning

def test_frequency_between_and_beyond_the_points():
    assert phasedomain.frequency(VOLTAGES, FREQUENCIES, 0.7875) == pytest.approx(2.345e9)
    # end slopes carried on: 30 MHz per 0.225 V below, 20 MHz above
    assert phasedomain.frequency(VOLTAGES, FREQUENCIES, 0.225) == pytest.approx(2.27e9)
    assert phasedomain.frequency(VOLTAGES, FREQUENCIES, 1.575) == pytest.approx(2.42e9)


def test_tuning_refuses_falling_or_garbled_points():
    with pytest.raises(phasedomain.ModelError):
        phasedomain.tuning(VOLTAGES, FREQUENCIES[::-1])
    with pytest.raises(phasedomain.ModelError):
        phasedomain.tuning(VOLTAGES[::-1], FREQUENCIES)
    with pytest.raises(phasedomain.ModelError):
        phasedomain.tuning(VOLTAGES, np.append(FREQUENCIES[:-1], np.nan))
    with pytest.raises(phasedomain.ModelError):
        phasedomain.tuning(VOLTAGES[:4], FREQUENCIES)


def test_model_lines_refuse_a_delay_past_one_cycle():
    with pytest.raises(phasedomain.ModelError):
        phasedomain.model_lines(VOLTAGES, FREQUENCIES, 1.2, "m.vvp")
    with pytest.raises(phasedomain.ModelError):
        phasedomain.model_lines(VOLTAGES, FREQUENCIES, -0.1, "m.vvp")


# divider timing

def test_divider_timing_of_a_known_divider():
    period = 1 / 2.36e9
    time = np.arange(0, 40e-9, 2e-12)
    tank = np.sin(2 * np.pi * time / period)
    fdiv = np.zeros_like(time)
    for rise in np.arange(3, 80, 23) * period + 0.3 * period:
        fdiv[(time >= rise) & (time < rise + 4 * period)] = VDD
    delay, width, measured = phasedomain.divider_timing(time, tank / 2, -tank / 2, fdiv, VDD)
    assert measured == pytest.approx(period, rel=1e-3)
    assert delay == pytest.approx(0.3 * period, abs=3e-12)
    assert width == pytest.approx(4, abs=0.02)


def test_divider_timing_refuses_a_still_tank():
    time = np.arange(0, 40e-9, 2e-12)
    fdiv = np.where((time > 10e-9) & (time < 12e-9), VDD, 0)
    with pytest.raises(MeasureError):
        phasedomain.divider_timing(time, np.zeros_like(time), np.zeros_like(time), fdiv, VDD)


# the model in ngspice

@pytest.mark.parametrize("skip", [0, 4700])
def test_model_counts_the_modulator_pattern(tmp_path, skip):
    """At a fixed control voltage the fdiv intervals are the modulator's moduli in model cycles."""
    state = state_after(23.6, LATENCY + skip) if skip else None
    vvp = phasedomain.build_cosim(tmp_path / "cosim", 23.6, 1.7e-9, state=state)
    lines = phasedomain.model_lines(VOLTAGES, FREQUENCIES, 0.25, vvp)
    deck = [
        "phase-domain model",
        ".param vdd=1.8",
        f".option rshunt={loopdeck.SHUNT}",
        ".subckt bench_inv a y vdd vss",
        "b1 y vss v=v(vdd,vss)*(1-min(max((v(a,vss)-0.8)/0.2,0),1))",
        ".ends bench_inv",
        "vvbench vbench 0 1.8",
        "vctrl vctrl 0 0.7875",
        "cfdiv fdiv 0 10f",
    ] + lines + [
        ".tran 5p 200n 0 5p",
        ".control",
        "set num_threads=1",
        "run",
        "write model.raw v(fdiv) v(phase)",
        ".endc",
        ".end",
    ]
    (tmp_path / "model.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert "Error" not in run.stdout + run.stderr
    vectors = read_raw(tmp_path / "model.raw")
    edges = lock.rising_edges(vectors["time"], vectors["v(fdiv)"], VDD / 2)
    cycles = np.diff(edges) * 2.345e9
    if state is None:
        expected = np.concatenate([[23], mash111(23.6, cycles.size - 1)])
    else:
        expected = sequence(23.6, skip + cycles.size)[skip:]
    assert cycles.size > 15
    assert np.max(np.abs(cycles - expected)) < 0.01
    # the first rise comes after the first threshold, the delay and half the ramp
    first = (phasedomain.FIRST_THRESHOLD + 0.25 + phasedomain.RAMP_CYCLES / 2) / 2.345e9
    assert edges[0] == pytest.approx(first, abs=30e-12)
    falls = lock.rising_edges(vectors["time"], VDD - vectors["v(fdiv)"], VDD / 2)
    width = falls[:10] - edges[:10]
    assert np.all(np.abs(width - 1.7e-9) < 0.1e-9)


def test_cosim_refuses_a_pulse_within_its_delay(tmp_path):
    with pytest.raises(phasedomain.ModelError):
        phasedomain.build_cosim(tmp_path / "cosim", 23.6, phasedomain.COSIM_DELAY)


def test_model_lines_delay_the_cosim_outputs_past_the_step():
    lines = phasedomain.model_lines(VOLTAGES, FREQUENCIES, 0.3, "m.vvp")
    assert any("d_cosim" in line and line.endswith("delay=60p") for line in lines)


# the tank's load on vctrl

def load_record(capacitance=2.2e-12, sink=0.2e-6, resistance=5.1e3, icp=0.9, step=20e-3, at=100e-9):
    """vctrl behind R3 on a load with a sink, icp stepped at a time, with a tank ripple on vctrl."""
    time = np.arange(0, 170e-9, 1e-12)
    held = np.where(time < at, icp, icp + step)
    vctrl = np.empty_like(time)
    vctrl[0] = icp - sink * resistance
    for index in range(1, time.size):
        previous = vctrl[index - 1]
        vctrl[index] = previous + 1e-12 * ((held[index] - previous) / resistance - sink) / capacitance
    return time, vctrl + 2e-3 * np.sin(2 * np.pi * 4.72e9 * time), held


def test_step_load_of_a_known_load():
    time, vctrl, icp = load_record()
    capacitance, sink = phasedomain.step_load(time, vctrl, icp, 5.1e3, 100e-9)
    assert capacitance == pytest.approx(2.2e-12, rel=0.02)
    assert sink == pytest.approx(0.2e-6, abs=0.02e-6)


def test_step_load_keeps_the_sink_sign_and_a_falling_step():
    time, vctrl, icp = load_record(capacitance=0.43e-12, sink=-4e-6, step=-20e-3)
    capacitance, sink = phasedomain.step_load(time, vctrl, icp, 5.1e3, 100e-9)
    assert capacitance == pytest.approx(0.43e-12, rel=0.02)
    assert sink == pytest.approx(-4e-6, rel=0.02)


def test_step_load_refuses_garbled_records():
    time, vctrl, icp = load_record()
    with pytest.raises(MeasureError):
        phasedomain.step_load(time, vctrl[:-1], icp, 5.1e3, 100e-9)
    with pytest.raises(MeasureError):
        phasedomain.step_load(time, vctrl, icp, 5.1e3, 165e-9)
    # no step, so no capacitance to read
    flat, vctrl, icp = load_record(step=0.0)
    with pytest.raises(MeasureError):
        phasedomain.step_load(flat, vctrl, icp, 5.1e3, 100e-9)


def test_filter_step_deck_steps_icp_alone():
    text = phasedomain.filter_step_deck("h.spice", "n.spice", 0.9, (100e-9, 20e-3), 170e-9)
    assert "vicp icp 0 pwl(0 0.9000 1.0000e-07 0.9000 1.0010e-07 0.9200)" in text
    assert "xfilter icp vctrl c1top 0 filter" in text and "bypass" not in text


def test_resistance_from_the_r3_log():
    assert phasedomain.resistance_of("Note: x\n-i(vicp) = 1.960784e-04\n") == pytest.approx(5.1e3, rel=1e-6)
    with pytest.raises(phasedomain.ModelError):
        phasedomain.resistance_of("Error: no such vector\n")


def test_model_lines_carry_the_load():
    lines = phasedomain.model_lines(VOLTAGES, FREQUENCIES, 0.3, "m.vvp", (2.2e-12, 6e-6))
    assert "cvaractor vctrl 0 2.2000e-12" in lines
    assert "isink vctrl 0 6.0000e-06" in lines
    with pytest.raises(phasedomain.ModelError):
        phasedomain.model_lines(VOLTAGES, FREQUENCIES, 0.3, "m.vvp", (-1e-12, 6e-6))


def test_model_lines_cancel_the_shunt_on_the_phase_node():
    lines = phasedomain.model_lines(VOLTAGES, FREQUENCIES, 0.3, "m.vvp")
    assert f"bshunt 0 phase i=v(phase)/{loopdeck.SHUNT}" in lines
