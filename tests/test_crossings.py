import math
import tomllib
from pathlib import Path

import pytest

from muntin import crossings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "crossings"
LIMITS = ROOT / "signoff" / "pll.limits.toml"


def rows():
    return crossings.read_limits(LIMITS)


def by_name(verdicts):
    return {verdict.row.name: verdict for verdict in verdicts}


def test_limits_give_bench_figure_and_bounds():
    found = {row.name: row for row in rows()}
    assert (found["bandwidth"].bench, found["bandwidth"].figure) == ("model", "bw_mhz")
    assert (found["bandwidth"].low, found["bandwidth"].high) == (0.8, 1.2)
    assert found["range_low"].high == 2.31 and found["range_low"].low is None
    assert found["range_high"].low == 2.42 and found["range_high"].high is None
    assert found["jitter_stretch"].stretch and not found["jitter"].stretch
    tspc = crossings.read_limits(ROOT / "signoff" / "div23_tspc.limits.toml")
    assert [(row.bench, row.figure, row.low) for row in tspc] == [("tspc", "fmax_ghz", 2.75)]


def test_limits_garbled_or_missing_fail(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_limits(CASES / "garbled.limits.toml")
    with pytest.raises(crossings.CrossingError):
        crossings.read_limits(tmp_path / "none.limits.toml")
    (tmp_path / "broken.toml").write_text("[[spec]\nname = ")
    with pytest.raises(crossings.CrossingError):
        crossings.read_limits(tmp_path / "broken.toml")


def test_run_with_a_miss_a_garbled_and_a_met_figure():
    verdicts = by_name(crossings.judge(rows(), "vco", "ss_cold", CASES / "vco_ss_cold", CASES / "vco_ss_cold.log"))
    assert set(verdicts) == {"range_low", "range_high", "band_overlap", "output_swing", "varactor_gate",
                             "range_low_margin", "range_high_margin"}
    assert verdicts["range_low"].met and verdicts["range_low"].worst == pytest.approx(2.204)
    assert verdicts["range_low_margin"].met and not verdicts["range_high_margin"].met
    assert verdicts["band_overlap"].met and verdicts["varactor_gate"].met
    high = verdicts["range_high"]
    assert not high.met and high.fault is None and high.status == "miss"
    assert high.worst == pytest.approx(2.398)
    swing = verdicts["output_swing"]
    assert swing.fault and "without a number" in swing.fault and not swing.met


def test_sides_of_each_limit():
    found = {row.name: row for row in rows()}
    assert found["range_low"].meets(2.30) and not found["range_low"].meets(2.32)
    assert found["range_high"].meets(2.43) and not found["range_high"].meets(2.41)
    bandwidth = found["bandwidth"]
    assert bandwidth.meets(1.0) and not bandwidth.meets(0.75) and not bandwidth.meets(1.25)
    assert not bandwidth.meets(math.nan)
    verdict = crossings.Verdict(bandwidth, "ss_cold", [0.95, 1.25, 0.9])
    assert verdict.worst == pytest.approx(1.25) and not verdict.met


def test_unprinted_figure_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text("fmin_ghz = 2.2\n")
    verdicts = by_name(crossings.judge(rows(), "vco", "ss_cold", folder, CASES / "vco_ss_cold.log"))
    assert verdicts["range_low"].met
    assert "not printed" in verdicts["range_high"].fault


def test_failed_or_missing_run_fails_every_row(tmp_path):
    failed = crossings.judge(rows(), "vco", "ff_hot_low", CASES / "vco_ss_cold", CASES / "vco_ff_hot_low.log")
    assert len(failed) == 7 and all(verdict.fault.startswith("ngspice") for verdict in failed)
    unlogged = crossings.judge(rows(), "vco", "ss_cold", CASES / "vco_ss_cold", tmp_path / "none.log")
    assert all(verdict.fault == "no signoff log" for verdict in unlogged)
    empty = tmp_path / "empty"
    empty.mkdir()
    unrun = crossings.judge(rows(), "vco", "ss_cold", empty, CASES / "vco_ss_cold.log")
    assert all("no run log" in verdict.fault for verdict in unrun)
    elsewhere = crossings.judge(rows(), "vco", "ss_passives_low", CASES / "vco_ss_cold", CASES / "vco_ss_cold.log")
    assert all("no summary" in verdict.fault for verdict in elsewhere)


def test_table_marks_misses_and_failures():
    verdicts = crossings.judge(rows(), "vco", "ss_cold", CASES / "vco_ss_cold", CASES / "vco_ss_cold.log")
    verdicts += crossings.judge(rows(), "vco", "ff_hot_low", CASES / "vco_ss_cold", CASES / "vco_ff_hot_low.log")
    lines = crossings.table(verdicts, ["ss_cold", "ff_hot_low"])
    high = next(line for line in lines if line.startswith("| range_high "))
    assert high == "| range_high | vco.fmax_ghz | at least 2.42 GHz | 2.398 MISS | FAILED |"
    low = next(line for line in lines if line.startswith("| range_low "))
    assert "| 2.204 |" in low and "MISS" not in low
    found = crossings.misses(verdicts)
    assert "MISS range_high at ss_cold: 2.398 against at least 2.42" in found
    assert sum(line.startswith("FAILED") for line in found) == 8


def test_configuration_adds_the_four_crossings():
    text = crossings.config_text("signoff/pll.toml", "crossings-pll", crossings.CROSSINGS.values())
    config = tomllib.loads(text)
    assert config["include"] == "signoff/pll.toml" and config["name"] == "crossings-pll"
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high"}
    assert corners["ff_hot_low"] == {"name": "ff_hot_low", "process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"}
    assert (corners["ss_passives_low"]["process"], corners["ss_passives_low"]["res"]) == ("ss", "low")
    assert (corners["ff_passives_high"]["vdd"], corners["ff_passives_high"]["cap"]) == (1.89, "high")
    assert crossings.config_of("tspc") == "div23_tspc" and crossings.config_of("vco") == "pll"
