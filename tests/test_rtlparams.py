from pathlib import Path

import pytest

from muntin import rtlparams
from muntin.rtlparams import ParameterError

CASES = Path(__file__).parent / "cases" / "rtlparams"


def test_reads_every_state_length():
    values = rtlparams.read_localparams(CASES / "pll_pkg.sv", rtlparams.SEQUENCE_NAMES)
    assert values["LEVEL_COUNT"] == 1000
    assert values["BANK_COUNT"] == 400
    assert values["LOCK_CYCLES"] == 512
    assert "UNUSED_WIDTH" not in values


def test_sequence_cycles_of_the_planned_sequence():
    # 200 + 100 + 5 (50 + 400) + 5 (100 + 1000) + 600 + 512
    assert rtlparams.sequence_cycles(CASES / "pll_pkg.sv") == 9162


def test_missing_name_raises():
    with pytest.raises(ParameterError, match="LEVELS"):
        rtlparams.sequence_cycles(CASES / "missing_levels.sv")


def test_expression_raises():
    with pytest.raises(ParameterError, match="LOCK_CYCLES"):
        rtlparams.sequence_cycles(CASES / "expression.sv")


def test_missing_file_raises(tmp_path):
    with pytest.raises(ParameterError):
        rtlparams.sequence_cycles(tmp_path / "pll_pkg.sv")


def test_repeated_name_raises(tmp_path):
    text = (CASES / "pll_pkg.sv").read_text()
    package = tmp_path / "pll_pkg.sv"
    package.write_text(text.replace("endpackage", "  localparam int BANK_STEPS = 6;\nendpackage"))
    with pytest.raises(ParameterError, match="twice"):
        rtlparams.sequence_cycles(package)
