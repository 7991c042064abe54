import pytest

from muntin import pumpcurrent
from muntin.blockdeck import BlockError, Corner


def log_of(codes, up=lambda code: (16 + code) * 9e-6, dn=lambda code: (16 + code) * 8.8e-6):
    lines = ["Note: Starting dynamic gmin stepping"]
    for code in codes:
        for index in range(3):
            lines.append(f"icp {code} {index} up = {up(code):.6e}")
            lines.append(f"icp {code} {index} dn = {dn(code):.6e}")
    return "\n".join(lines) + "\n"


def test_currents_are_read_by_code_and_level():
    table = pumpcurrent.measure(log_of(range(32)), 1.8)
    assert len(table) == 96
    up, dn = table[11, 1]
    assert up == pytest.approx(27 * 9e-6)
    assert dn == pytest.approx(27 * 8.8e-6)
    assert pumpcurrent.mismatch_pct(up, dn) == pytest.approx(200 * 0.2 / 17.8)
    assert pumpcurrent.mismatch_pct(dn, up) == pytest.approx(-200 * 0.2 / 17.8)


def test_a_missing_point_fails():
    with pytest.raises(BlockError, match="190 'icp' values"):
        pumpcurrent.measure(log_of(range(32)).replace("icp 31 2 dn", "icx 31 2 dn").replace(
            "icp 31 2 up", "yy 31 2 up"), 1.8)


def test_a_reversed_current_fails():
    with pytest.raises(BlockError, match="code 0"):
        pumpcurrent.measure(log_of(range(32), dn=lambda code: -1e-6 if code == 0 else 1e-4), 1.8)


def test_dac_step_and_monotonicity():
    table = pumpcurrent.measure(log_of(range(32)), 1.8)
    step, monotonic = pumpcurrent.worst_step_pct(table)
    # (16 + code) steps by 1/16 at code 0, the largest
    assert step == pytest.approx(100 / 16)
    assert monotonic
    table[20, 1] = (table[19, 1][0] * 0.99, table[19, 1][1] * 0.99)
    step, monotonic = pumpcurrent.worst_step_pct(table)
    assert not monotonic
    assert step > 100 / 16


def test_deck_runs_both_switches_at_every_level():
    corner = Corner("header.spice", "cells.spice", ".", 1.8)
    text = pumpcurrent.deck(corner, codes=[11])
    assert text.count("\nop\n") == 6
    assert "alter vctrl dc = 0.4500" in text and "alter vctrl dc = 1.3500" in text
    # code 11 is 01011
    assert "alter vc2 dc = 0\nalter vc3 dc = 1.8" in text
    assert 'let current = -i(vctrl)\necho "icp 11 0 dn' in text
