from pathlib import Path

import numpy as np
import pytest

from muntin import lock, loopdeck, ngspice
from muntin.loopdeck import Deck


def deck(**changes):
    settings = dict(name="loop", header="h.spice", netlist="n.spice", vdd=1.8,
                    levels=loopdeck.controls(8, code=12, pump=True), tran=2e-9, saves=["v(fdiv)"])
    settings.update(changes)
    return Deck(**settings)


def source_level(text, pin):
    line = next(line for line in text.splitlines() if line.startswith(f"v{pin} "))
    return float(line.split()[-1])


def test_controls_set_the_band_and_code_bits_lsb_first():
    levels = loopdeck.controls(0b1000, code=0b01100)
    assert [levels[f"b{index}"] for index in range(4)] == [0, 0, 0, 1]
    assert [levels[f"c{index}"] for index in range(5)] == [0, 0, 1, 1, 0]
    assert levels["pump_en"] == 0 and "force" not in levels


def test_forced_level_selects_one_tap():
    levels = loopdeck.controls(3, level=4)
    assert levels["sel4"] == 1 and levels["force"] == 1 and levels["ladder_en"] == 1
    assert not any(levels.get(f"sel{index}") for index in range(4))


@pytest.mark.parametrize("value,width", [(16, 4), (-1, 4), (32, 5)])
def test_bits_refuse_a_value_out_of_range(value, width):
    with pytest.raises(ValueError):
        loopdeck.bits(value, width)


def test_deck_drives_the_pins_at_the_corner_supply():
    text = deck(vdd=1.71).text()
    assert source_level(text, "b3") == 1.71
    assert source_level(text, "b0") == 0.0
    assert source_level(text, "c2") == 1.71 and source_level(text, "c0") == 0.0
    assert source_level(text, "pump_en") == 1.71


def test_held_divider_sets_modulus():
    lines = loopdeck.held_divider(31)
    assert sum("vbench" in line for line in lines if line.startswith("rp")) == 4
    lines = loopdeck.held_divider(20)
    ties = {line.split()[1]: line.split()[2] for line in lines if line.startswith("rp")}
    assert ties == {"p0": "0", "p1": "0", "p2": "vbench", "p3": "0"}


def test_hints_change_the_deck(tmp_path):
    nodeset = tmp_path / "nodeset.inc"
    assert "noopiter" not in deck().text()
    assert "noopiter" in deck(hint=loopdeck.NO_INITIAL_ITERATION).text()
    assert f".include {nodeset}" in deck(hint=loopdeck.NODESET, nodeset=nodeset).text()
    assert f".include {nodeset}" not in deck(nodeset=nodeset).text()
    assert "rshunt=1e9" in deck().text()
    assert "optran" not in deck().text()
    for tran in (None, 1e-6):
        lines = deck(hint=loopdeck.TRANSIENT_OP, tran=tran).text().splitlines()
        analysis = lines.index("op" if tran is None else "run")
        assert lines.index(loopdeck.TRANSIENT_OP_COMMAND) == lines.index(".control") + 1 < analysis


def test_operating_point_deck_writes_node_voltages():
    text = deck(name="operating_point", tran=None).text()
    assert "wrnodev operating_point.ic" in text and ".tran" not in text


def test_solve_tries_the_next_hint_after_a_failed_operating_point(tmp_path):
    tried = []

    def run(path, raw):
        tried.append(path.read_text())
        if len(tried) < 3:
            raise ngspice.OperatingPointError("stepping failed")
        return "result"

    assert loopdeck.solve(deck(nodeset=tmp_path / "n.inc"), tmp_path, run, lambda message: None) == "result"
    assert "noopiter" not in tried[0] and "n.inc" not in tried[0]
    assert "noopiter" in tried[1] and "n.inc" in tried[2]


def test_no_deck_sets_device_bypass(tmp_path):
    for hint in (loopdeck.PLAIN, loopdeck.NODESET, loopdeck.NO_INITIAL_ITERATION, loopdeck.TRANSIENT_OP):
        for tran in (None, 1e-6):
            assert "bypass" not in deck(hint=hint, tran=tran, nodeset=tmp_path / "n.inc").text()


def test_solve_never_repeats_a_started_transient(tmp_path):
    tried = []

    def run(path, raw):
        tried.append(path)
        raise ngspice.SimulationError("Timestep too small")

    with pytest.raises(ngspice.SimulationError):
        loopdeck.solve(deck(), tmp_path, run, lambda message: None)
    assert len(tried) == 1


def test_solve_fails_when_every_hint_fails(tmp_path):
    def run(path, raw):
        raise ngspice.OperatingPointError("stepping failed")

    with pytest.raises(ngspice.OperatingPointError):
        loopdeck.solve(deck(), tmp_path, run, lambda message: None)


def pwl_points(text):
    values = text.replace("pwl(", "").replace(")", "").replace("\n+", " ").split()
    return np.array(values, dtype=float).reshape(-1, 2)


def test_reference_leads_each_start_up_edge_and_then_runs_periodic():
    divider = [3.88e-9, 7.23e-9, 17.01e-9]
    edges = loopdeck.reference_edges(divider, 7.23e-9, 1.1e-9, 10e-9, 40e-9)
    assert np.allclose(edges, [2.78e-9, 6.13e-9, 16.13e-9, 26.13e-9, 36.13e-9])


def test_clean_divider_start_gives_a_periodic_reference():
    edges = loopdeck.reference_edges([2.5e-9, 12.4e-9], 2.5e-9, 1.1e-9, 10e-9, 30e-9)
    assert np.allclose(edges, [1.4e-9, 11.4e-9, 21.4e-9])


def test_reference_pwl_rises_at_each_edge():
    edges = np.array([2.78e-9, 6.13e-9, 16.13e-9])
    points = pwl_points(loopdeck.reference_pwl(edges, 1.8))
    rising = points[1:][0::4]
    assert np.allclose(rising[:, 0], edges) and np.all(rising[:, 1] == 0)
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[:, 1].max() == 1.8


def test_reference_pwl_refuses_edges_too_close():
    with pytest.raises(ValueError):
        loopdeck.reference_pwl(np.array([2e-9, 2.05e-9]), 1.8)
    with pytest.raises(ValueError):
        loopdeck.reference_pwl(np.array([0.01e-9, 5e-9]), 1.8)


def test_temperature_override_follows_the_header():
    text = deck(temperature=0).text()
    lines = text.splitlines()
    assert lines.index(".temp 0") > lines.index(".include h.spice")
    assert ".temp" not in deck().text()


def test_solve_keeps_the_given_order_of_hints(tmp_path):
    tried = []

    def fake_run(path, raw):
        tried.append(Path(path).read_text())
        return "done"

    first = deck(nodeset=tmp_path / "n.inc")
    assert loopdeck.solve(first, tmp_path, fake_run, lambda message: None,
                          hints=(loopdeck.NODESET, loopdeck.PLAIN)) == "done"
    assert len(tried) == 1 and f".include {tmp_path / 'n.inc'}" in tried[0]

def test_clock_lines_drive_their_own_pin():
    lines = loopdeck.clock_lines("fdiv", "pulse(0 1.8 1n 40p 40p 5n 10n)")
    assert "vfdiv_s fdiv_s 0 pulse(0 1.8 1n 40p 40p 5n 10n)" in lines
    assert "xfdiv2 fdiv_b fdiv vbench 0 bench_inv" in lines
    assert not any(" ref" in line for line in lines)


def test_divider_start_needs_divider_edges():
    time = np.arange(0, 60e-9, 0.05e-9)
    with pytest.raises(lock.MeasureError):
        loopdeck.divider_start(time, np.zeros_like(time), 1.8, 10e-9)


def test_reference_step_moves_the_later_edges_earlier():
    edges = loopdeck.reference_edges([2.5e-9, 12.4e-9], 2.5e-9, 1.1e-9, 10e-9, 50e-9, step=(20e-9, 0.5e-9))
    assert np.allclose(edges, [1.4e-9, 11.4e-9, 20.9e-9, 30.9e-9, 40.9e-9])


def test_a_negative_step_moves_the_later_edges_later():
    edges = loopdeck.reference_edges([2.5e-9, 12.4e-9], 2.5e-9, 1.1e-9, 10e-9, 50e-9, step=(20e-9, -0.5e-9))
    assert np.allclose(edges, [1.4e-9, 11.4e-9, 21.9e-9, 31.9e-9, 41.9e-9])


@pytest.mark.parametrize("step", [(60e-9, 0.5e-9), (20e-9, 3e-9), (20e-9, -3e-9), (20e-9, 0.0)])
def test_reference_step_outside_the_run_or_too_large_fails(step):
    with pytest.raises(ValueError):
        loopdeck.reference_edges([2.5e-9], 2.5e-9, 1.1e-9, 10e-9, 50e-9, step=step)


def test_divider_start_counts_the_start_up_edges():
    time = np.arange(0, 40e-9, 0.05e-9)
    points = [(0.0, 0.0)]
    for edge in [1.6e-9, 4.8e-9, 12e-9, 22e-9, 32e-9]:
        points += [(edge, 0.0), (edge + 0.1e-9, 1.8), (edge + 0.3e-9, 1.8), (edge + 0.4e-9, 0.0)]
    edges, first = loopdeck.divider_start(time, np.interp(time, *zip(*points)), 1.8, 10e-9)
    assert np.count_nonzero(edges < first) == 2
    assert first == pytest.approx(12.05e-9, abs=1e-13)


def test_modulator_lines_name_the_simulator():
    assert 'simulation="ivlng" sim_args=["/x/mash_cosim.vvp"]' in "\n".join(loopdeck.modulator_lines("/x/mash_cosim.vvp"))
    assert 'simulation="/x/mash_cosim.so"' in "\n".join(loopdeck.modulator_lines("/x/mash_cosim.so"))
    with pytest.raises(ValueError):
        loopdeck.modulator_lines("/x/mash_cosim.v")


def test_held_source_steps_when_asked():
    plain = "\n".join(loopdeck.hold_lines(0.9))
    assert "vhold xpll.icp 0 0.9000" in plain
    stepped = "\n".join(loopdeck.hold_lines(0.9, step=(100e-9, 20e-3)))
    assert "vhold xpll.icp 0 pwl(0 0.9000 1.0000e-07 0.9000 1.0010e-07 0.9200)" in stepped
