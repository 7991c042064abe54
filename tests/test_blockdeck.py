from pathlib import Path

import pytest

from muntin import blockdeck, ngspice
from muntin.blockdeck import BlockError, Corner

CASES = Path(__file__).parent / "cases" / "blocks"


def test_transient_columns_by_name():
    columns = blockdeck.read_wrdata(CASES / "rc_tran.txt", ["v(a)", "v(b)"])
    assert columns["scale"][1] == pytest.approx(1e-15)
    assert columns["v(a)"][0] == 1.0


def test_ac_columns_are_complex_and_keep_their_sign():
    columns = blockdeck.read_complex(CASES / "rc_ac.txt", ["v(b)", "i(v1)"])
    # an rc low-pass of 1k and 1p has its pole at 159 mhz, so v(b) lags
    assert columns["scale"][0] == pytest.approx(1e6)
    assert columns["v(b)"][0].imag == pytest.approx(-6.28293727e-03)
    assert columns["v(b)"][-1].real == pytest.approx(0.7169568)
    assert columns["i(v1)"][-1].imag < 0


def test_a_missing_column_fails():
    with pytest.raises(BlockError, match="no column"):
        blockdeck.read_wrdata(CASES / "rc_tran.txt", ["v(c)"])
    with pytest.raises(BlockError, match="imaginary"):
        blockdeck.read_complex(CASES / "rc_tran.txt", ["v(b)"])


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(BlockError, match="cannot read"):
        blockdeck.read_wrdata(tmp_path / "none.txt", [])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 nan-ish\n")
    with pytest.raises(BlockError, match="unparsed"):
        blockdeck.read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(BlockError):
        blockdeck.read_wrdata(short, ["v(a)"])


def test_echoed_values_are_counted():
    text = "noise\nicp 3 up = 1.5e-4\nicp 3 dn = 1.4e-4\nother = 2\n"
    values = blockdeck.echoed(text, "icp", 2)
    assert values[("3", "up")] == 1.5e-4
    assert values[("3", "dn")] == 1.4e-4
    with pytest.raises(BlockError, match="2 'icp' values"):
        blockdeck.echoed(text, "icp", 3)
    with pytest.raises(BlockError, match="unparsed"):
        blockdeck.echoed("icp 1 up = 1.5e-4x\n", "icp", 1)


def test_bits_are_least_significant_first():
    assert blockdeck.bits(11, 5) == [1, 1, 0, 1, 0]
    with pytest.raises(ValueError):
        blockdeck.bits(16, 4)


def test_nodeset_comes_from_a_warm_operating_point(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, name, text, values=None):
        decks.append(text)
        (tmp_path / f"{name}.ic").write_text("* states\n.ic v(a)=1\n.ic v(b)=0.5\n.ic v(c)=0.2\n"
                                            ".ic v(d)=0.1\n.ic v(e)=0.3\n")
        return ngspice.Run({}, 2.0), None

    monkeypatch.setattr(blockdeck, "run", fake_run)
    corner = Corner("h", "n", tmp_path, 1.89, "ff", -40.0)
    text = "title\nr1 a 0 1k\n.ic v(a)=1.05\n.control\ntran 1p 1n\n.endc\n.end\n"
    started, cpu = blockdeck.with_nodeset(corner, "deck", text)
    assert cpu == 2.0
    assert ".temp -20" in decks[0] and ".ic v(a)" not in decks[0]
    assert (tmp_path / "deck.nodeset").read_text().startswith(".nodeset v(a)=1")
    assert started.index(".include") < started.index(".control")
    assert ".ic v(a)=1.05" in started
    hot = Corner("h", "n", tmp_path, 1.71, "ss", 125.0)
    blockdeck.with_nodeset(hot, "deck", text)
    assert ".temp 125" in decks[1]


def test_a_warm_point_with_too_few_nodes_fails(tmp_path, monkeypatch):
    def fake_run(folder, name, text, values=None):
        (tmp_path / f"{name}.ic").write_text("* states\n.ic v(a)=1\n")
        return ngspice.Run({}, 1.0), None

    monkeypatch.setattr(blockdeck, "run", fake_run)
    with pytest.raises(BlockError, match="1 nodes"):
        blockdeck.with_nodeset(Corner("h", "n", tmp_path, 1.8), "deck", "t\n.control\n.endc\n")


def test_a_failed_warm_point_is_tried_warmer(tmp_path, monkeypatch):
    temperatures = []

    def fake_run(folder, name, text, values=None):
        temperatures.append(text.split(".temp ")[1].split()[0])
        if len(temperatures) == 1:
            raise ngspice.OperatingPointError("Warning: Dynamic gmin stepping failed")
        (tmp_path / f"{name}.ic").write_text("".join(f".ic v(n{index})=0.5\n" for index in range(6)))
        return ngspice.Run({}, 1.0), None

    monkeypatch.setattr(blockdeck, "run", fake_run)
    cold = Corner("h", "n", tmp_path, 1.71, "ss_cold", -40.0)
    started, _ = blockdeck.with_nodeset(cold, "deck", "t\nr1 a 0 1k\n.control\n.endc\n")
    assert temperatures == ["-20", "0"] and ".include" in started

    def failing(folder, name, text, values=None):
        raise ngspice.OperatingPointError("Warning: Dynamic gmin stepping failed")

    monkeypatch.setattr(blockdeck, "run", failing)
    with pytest.raises(ngspice.OperatingPointError):
        blockdeck.with_nodeset(cold, "deck", "t\nr1 a 0 1k\n.control\n.endc\n")
