import pytest

from muntin import loopdeck, ngspice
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
    assert "noopiter" in tried[1] and "n.inc" in tried[2]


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
