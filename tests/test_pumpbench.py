from pathlib import Path

import numpy as np
import pytest

from muntin import ngspice, pllbench, pumpbench, spur
from muntin.lock import MeasureError
from muntin.pumpbench import PumpBenchError

ROOT = Path(__file__).resolve().parents[1]
ANALOG = (ROOT / "spice/pll_analog.spice").read_text()
VDD = 1.8
ICP = 220e-6
PERIOD = 10e-9


# reduced tops

def instances(text):
    return {line.split()[-1] for line in text.splitlines() if line.startswith("x") and len(line.split()) > 2}


def test_pump_top_keeps_the_pump_side_and_senses_the_pump():
    text = pumpbench.pump_top(ANALOG)
    assert instances(text) & set(pumpbench.OSCILLATOR + pumpbench.DIVIDER) == set()
    assert set(pumpbench.PUMP_SIDE) <= instances(text)
    assert "xpump up upb dn dnb icp_ref icp_pump vdum vdda vssa pump" in text
    assert "vsense icp_pump icp 0" in text
    for net in ("tankp", " clk "):
        assert net not in text
    assert "cw_fdiv fdiv" in text


def test_load_top_keeps_the_oscillator_alone():
    text = pumpbench.load_top(ANALOG)
    assert instances(text) == {"bias"} | set(pumpbench.OSCILLATOR)
    assert "cw_clk clk" in text
    assert text.rstrip().endswith(".ends pll_analog")


def test_count_top_leaves_out_the_divider_only():
    text = pumpbench.top_without(ANALOG, pumpbench.DIVIDER)
    assert instances(text) == set(pumpbench.PUMP_SIDE + pumpbench.OSCILLATOR) | {"bias"}
    assert "cw_fdiv fdiv" in text and "cw_clk clk" in text


def test_a_top_without_a_named_cell_or_pump_fails():
    with pytest.raises(PumpBenchError):
        pumpbench.top_without(ANALOG, ("mmd", "vco_spare"))
    without = pumpbench.top_without(ANALOG, ("pump",))
    with pytest.raises(PumpBenchError):
        pumpbench.sensed_pump(without)
    doubled = ANALOG.replace("xpump up", "xpump up upb dn dnb icp_ref icp vdum vdda vssa pump\nxpump up", 1)
    with pytest.raises(PumpBenchError):
        pumpbench.sensed_pump(doubled)


# decks

def bench(tmp_path):
    return pllbench.PllBench("h.spice", "n.spice", tmp_path, VDD, 23.6, lambda message: None, analog=ANALOG)


def test_pump_deck_carries_the_tank_load_and_the_tighter_tolerance(tmp_path):
    plate = pumpbench.Plate(2.0e-15, 0.0)
    load = pumpbench.tank_load_lines(2.45e-12, plate)
    reference = 5e-9 + PERIOD * np.arange(4)
    deck = pumpbench.pump_deck(bench(tmp_path), "pattern0", tmp_path / "top.spice", 2, 13, 0.71,
                               reference, reference + 20e-12, 0.42e-9, load)
    text = deck.text()
    assert "xtank_load vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=35.000 l=35.000" in text
    assert ".option reltol=1e-4" in text
    assert f".tran {pumpbench.PUMP_STEP} {reference[-1] + PERIOD}" in text
    assert "i(v.xpll.vsense)" in text
    assert "ikick" not in text


def test_load_deck_drives_vctrl_and_the_plates_with_one_tone(tmp_path):
    text = pumpbench.load_deck(bench(tmp_path), tmp_path / "top.spice", 2, 13, 0.7111).text()
    assert text.count("sin(0.7111 0.01 1e+08)") == 1 + len(pumpbench.PLATE_SIDES)
    assert "vtone vctrl 0" in text and "ikick" in text


# admittance of a load driven by a tone

def driven(capacitance, conductance=0.0, current=0.0, amplitude=10e-3, ripple=5e-3, stop=40e-9):
    """A tone across a load, with the tank's ripple in its current, on uneven steps."""
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate([[0.0, stop], rng.uniform(0, stop, 120000)]))
    omega = 2 * np.pi * pumpbench.TONE_HZ
    voltage = 0.71 + amplitude * np.sin(omega * time)
    flow = (capacitance * amplitude * omega * np.cos(omega * time) + conductance * (voltage - 0.71) + current
            + ripple * np.sin(2 * np.pi * 4.72e9 * time))
    return time, voltage, flow


def test_admittance_of_a_known_load():
    time, voltage, flow = driven(2.4e-12, conductance=20e-6, current=0.3e-6, ripple=0.0)
    load = pumpbench.admittance(time, voltage, flow, pumpbench.TONE_HZ, 10e-9, 2)
    assert load.capacitance == pytest.approx(2.4e-12, rel=0.001)
    assert load.conductance == pytest.approx(20e-6, rel=0.01)
    assert load.current == pytest.approx(0.3e-6, rel=0.01)


def test_admittance_sees_through_the_tanks_ripple():
    time, voltage, flow = driven(2.4e-12)
    assert pumpbench.admittance(time, voltage, flow, pumpbench.TONE_HZ, 10e-9, 2).capacitance == pytest.approx(
        2.4e-12, rel=0.01)


def test_admittance_keeps_the_sign_and_scale_of_the_current():
    time, voltage, flow = driven(1.2e-12, ripple=0.0)
    assert pumpbench.admittance(time, voltage, flow, pumpbench.TONE_HZ, 10e-9, 2).capacitance == pytest.approx(
        1.2e-12, rel=0.01)
    assert pumpbench.admittance(time, voltage, -flow, pumpbench.TONE_HZ, 10e-9, 2).capacitance == pytest.approx(
        -1.2e-12, rel=0.01)


def test_admittance_refuses_garbled_records():
    time, voltage, flow = driven(2.4e-12)
    with pytest.raises(MeasureError):
        pumpbench.admittance(time, voltage, flow[:-1], pumpbench.TONE_HZ, 10e-9, 2)
    with pytest.raises(MeasureError):
        pumpbench.admittance(time, voltage, flow, pumpbench.TONE_HZ, 30e-9, 2)
    with pytest.raises(MeasureError):
        pumpbench.admittance(time, voltage, flow, pumpbench.TONE_HZ, 10e-9, 1.5)
    flow[100] = np.nan
    with pytest.raises(MeasureError):
        pumpbench.admittance(time, voltage, flow, pumpbench.TONE_HZ, 10e-9, 2)


# MIM plate

def test_plate_from_two_sides_and_back():
    per_area, growth = 2.05e-15, 0.12
    sides = (30.0, 15.0)
    model = pumpbench.plate(sides, [per_area * (side + growth) ** 2 for side in sides])
    assert model.per_area == pytest.approx(per_area, rel=1e-9)
    assert model.side_growth == pytest.approx(growth, abs=1e-9)
    assert model.side_for(per_area * (35.0 + growth) ** 2) == pytest.approx(35.0, abs=1e-9)
    # the same plates in the other order
    swapped = pumpbench.plate(sides[::-1], [per_area * (side + growth) ** 2 for side in sides[::-1]])
    assert swapped.per_area == pytest.approx(per_area, rel=1e-9)


def test_plate_refuses_inconsistent_readings():
    with pytest.raises(PumpBenchError):
        pumpbench.plate((30.0, 15.0), (0.5e-12, 2.0e-12))
    with pytest.raises(PumpBenchError):
        pumpbench.plate((30.0, 30.0), (2.0e-12, 2.0e-12))
    with pytest.raises(PumpBenchError):
        pumpbench.plate((30.0, 15.0), (2.0e-12, 0.0))
    with pytest.raises(PumpBenchError):
        pumpbench.Plate(2e-15, 0.0).side_for(1e-9)


def test_measure_load_reads_the_load_the_plates_and_the_tank():
    time, voltage, flow = driven(2.45e-12, stop=pumpbench.LOAD_RUN)
    sides = pumpbench.PLATE_SIDES
    vectors = {"time": time, "v(vctrl)": voltage, "i(vtone)": -flow,
               "v(xpll.tankp)": 0.4 * np.sin(2 * np.pi * 2.36e9 * time),
               "v(xpll.tankn)": -0.4 * np.sin(2 * np.pi * 2.36e9 * time)}
    for index, side in enumerate(sides):
        _, plate_voltage, plate_flow = driven(2.0e-15 * side**2, ripple=0.0, stop=pumpbench.LOAD_RUN)
        vectors[f"v(plate{index})"] = plate_voltage
        vectors[f"i(vplate{index})"] = -plate_flow
    measured = pumpbench.measure_load(vectors)
    assert measured.load.capacitance == pytest.approx(2.45e-12, rel=0.01)
    assert measured.period == pytest.approx(1 / 2.36e9, rel=1e-3)
    assert measured.plate.side_for(2.45e-12) == pytest.approx(35.0, abs=0.5)

    vectors["v(xpll.tankp)"] = vectors["v(xpll.tankn)"] = 0.0 * time
    with pytest.raises(MeasureError):
        pumpbench.measure_load(vectors)


# sweep and pattern

def clock(time, edges, width, rise=40e-12):
    """A clock of given rising edges and high time, with linear edges."""
    level = np.zeros_like(time)
    for edge in edges:
        level = np.maximum(level, np.clip((time - edge) / rise, 0, 1) * np.clip((edge + rise + width - time) / rise, 0, 1))
    return VDD * level


def pump_vectors(reference, feedback, icp=ICP, offset_charge=0.0, tone=0.0, points_per_ns=1000):
    """Waveforms of an ideal detector and pump, with a fixed charge at each reference edge and a tone on vctrl."""
    stop = reference[-1] + PERIOD
    time = np.linspace(0, stop, int(stop * 1e9 * points_per_ns) + 1)
    current = np.zeros_like(time)
    for ref, fb in zip(reference, feedback):
        low, high = sorted((ref, fb))
        current[(time >= low) & (time < high)] = icp if fb > ref else -icp
        current[(time >= ref) & (time < ref + 100e-12)] += offset_charge / 100e-12
    # the pins see each edge after the same 40 ps ramp
    return {
        "time": time,
        "v(ref)": clock(time, reference - 20e-12, PERIOD / 2),
        "v(fdiv)": clock(time, feedback - 20e-12, 0.42e-9),
        "i(vsense)": current,
        "v(vctrl)": 0.71 + tone * np.sin(2 * np.pi * time / PERIOD) + 1e-3 * time / stop,
    }


def test_vectors_of_names_the_pump_current_or_fails():
    run = ngspice.Run({"time": np.arange(3), "i(v.xpll.vsense)": np.ones(3)}, 0.0)
    assert np.all(pumpbench.vectors_of(run)["i(vsense)"] == 1)
    with pytest.raises(PumpBenchError):
        pumpbench.vectors_of(ngspice.Run({"time": np.arange(3)}, 0.0))


def test_sweep_gives_the_pump_slope_and_the_drivers_skew():
    reference, feedback, measured = pumpbench.sweep_edges()
    # the pins see fdiv 15 ps later than its source
    vectors = pump_vectors(reference, feedback + 15e-12)
    sweep = pumpbench.measure_sweep(vectors, VDD, measured)
    assert sweep.skew == pytest.approx(15e-12, abs=0.5e-12)
    assert sweep.table(0.5e-9) == pytest.approx(ICP * 0.5e-9, rel=0.02)
    assert sweep.table(-0.5e-9) == pytest.approx(-ICP * 0.5e-9, rel=0.02)


def test_sweep_refuses_drivers_whose_skew_wanders():
    reference, feedback, measured = pumpbench.sweep_edges()
    wander = np.linspace(0, 40e-12, feedback.size)
    with pytest.raises(PumpBenchError):
        pumpbench.measure_sweep(pump_vectors(reference, feedback + wander), VDD, measured)


def test_pattern_leads_into_the_busiest_window():
    found = pumpbench.pattern()
    assert found.phase.size == pumpbench.WARM_CYCLES + pumpbench.WINDOW_CYCLES
    assert np.array_equal(found.window, found.phase[pumpbench.WARM_CYCLES:])
    # the busiest window holds the third stage's full swing, about 3.6 oscillator periods
    assert np.ptp(found.window) > 3 * PERIOD / 23.6
    reference, feedback = pumpbench.pattern_edges(found.phase, 12e-12)
    assert np.allclose(feedback - reference, found.phase + 12e-12)
    assert np.allclose(np.diff(reference), PERIOD)


def test_lock_slope_of_a_linear_pump_is_its_current():
    errors = np.linspace(-2e-9, 2e-9, 41)
    table = spur.ChargeTable(errors, ICP * errors)
    assert pumpbench.lock_slope(table, 0.05e-9, pumpbench.pattern().window) == pytest.approx(ICP, rel=1e-6)


def pattern_run(offset, offset_charge=0.0, tone=0.0):
    found = pumpbench.pattern()
    reference, feedback = pumpbench.pattern_edges(found.phase, offset)
    vectors = pump_vectors(reference, feedback, offset_charge=offset_charge, tone=tone)
    return pumpbench.measure_pattern(vectors, VDD, reference, found.phase, ICP)


def test_pattern_at_its_lock_reads_no_error_and_the_tone():
    # a fixed -4.4 fC a cycle is balanced where fdiv is 20 ps late on the window's mean
    lock = 20e-12 - pumpbench.pattern().window.mean()
    found = pattern_run(lock, offset_charge=-ICP * 20e-12, tone=0.1e-3)
    assert found.offset == pytest.approx(lock, abs=0.5e-12)
    assert found.error == pytest.approx(0.0, abs=0.5e-12)
    assert found.amplitude == pytest.approx(0.1e-3, rel=0.01)


def test_pattern_off_its_lock_reads_the_error_with_its_sign():
    lock = 20e-12 - pumpbench.pattern().window.mean()
    late = pattern_run(lock + 10e-12, offset_charge=-ICP * 20e-12)
    early = pattern_run(lock - 10e-12, offset_charge=-ICP * 20e-12)
    assert late.error == pytest.approx(10e-12, abs=0.5e-12)
    assert early.error == pytest.approx(-10e-12, abs=0.5e-12)


def test_pattern_refuses_a_falling_charge():
    found = pumpbench.pattern()
    reference, feedback = pumpbench.pattern_edges(found.phase, 0.0)
    with pytest.raises(PumpBenchError):
        pumpbench.measure_pattern(pump_vectors(reference, feedback), VDD, reference, found.phase, -ICP)
