from pathlib import Path

import pytest

from muntin import blockdeck
from muntin.blockdeck import BlockError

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
