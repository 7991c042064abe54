import subprocess
from pathlib import Path

import numpy as np
import pytest

from muntin import lock, phasedomain
from muntin.lock import MeasureError
from muntin.mash import mash111, state_after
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
    state = state_after(23.6, skip) if skip else None
    vvp = phasedomain.build_cosim(tmp_path / "cosim", 23.6, 1.7e-9, state=state)
    lines = phasedomain.model_lines(VOLTAGES, FREQUENCIES, 0.25, vvp)
    deck = [
        "phase-domain model",
        ".param vdd=1.8",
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
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(tmp_path / "model.raw")
    edges = lock.rising_edges(vectors["time"], vectors["v(fdiv)"], VDD / 2)
    cycles = np.diff(edges) * 2.345e9
    if state is None:
        expected = np.concatenate([[23], mash111(23.6, cycles.size - 1)])
    else:
        expected = mash111(23.6, cycles.size, state)
    assert cycles.size > 15
    assert np.max(np.abs(cycles - expected)) < 0.01
    # the first rise comes after the first threshold, the delay and half the ramp
    first = (phasedomain.FIRST_THRESHOLD + 0.25 + phasedomain.RAMP_CYCLES / 2) / 2.345e9
    assert edges[0] == pytest.approx(first, abs=30e-12)
    falls = lock.rising_edges(vectors["time"], VDD - vectors["v(fdiv)"], VDD / 2)
    width = falls[:10] - edges[:10]
    assert np.all(np.abs(width - 1.7e-9) < 0.1e-9)


# the tank's load on vctrl

def load_record(capacitance=2.2e-12, sink=6e-6, resistance=5.1e3, icp=0.93):
    """vctrl falling from icp through R3 onto a load with a sink, with a tank ripple on it."""
    tau = resistance * capacitance
    time = np.arange(0, 40e-9, 1e-12)
    vctrl = icp - sink * resistance * (1 - np.exp(-time / tau)) + 2e-3 * np.sin(2 * np.pi * 4.72e9 * time)
    return time, vctrl, np.full_like(time, icp)


def test_load_fit_of_a_known_load():
    time, vctrl, icp = load_record()
    capacitance, sink = phasedomain.load_fit(time, vctrl, icp, 5.1e3, 8e-9)
    assert capacitance == pytest.approx(2.2e-12, rel=0.03)
    assert sink == pytest.approx(6e-6, rel=0.03)


def test_load_fit_keeps_the_sink_sign():
    time, vctrl, icp = load_record(sink=-4e-6)
    assert phasedomain.load_fit(time, vctrl, icp, 5.1e3, 8e-9)[1] == pytest.approx(-4e-6, rel=0.03)


def test_load_fit_refuses_garbled_records():
    time, vctrl, icp = load_record()
    with pytest.raises(MeasureError):
        phasedomain.load_fit(time, vctrl[:-1], icp, 5.1e3, 8e-9)
    with pytest.raises(MeasureError):
        phasedomain.load_fit(time, vctrl, icp, 5.1e3, 50e-9)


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
