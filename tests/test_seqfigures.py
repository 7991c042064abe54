import json
from pathlib import Path

import pytest

from muntin import seqfigures

RECORDS = Path(__file__).resolve().parent / "cases" / "sequences" / "case_records.jsonl"


def rows():
    return [json.loads(line) for line in RECORDS.read_text().splitlines()]


def text(values):
    return "".join(json.dumps(value) + "\n" for value in values)


def changed(case, corner, **measured):
    values = rows()
    for value in values:
        if value["case"] == case and value["corner"] == corner:
            value["measured"].update(measured)
    return text(values)


def test_a_known_record_reads_its_figures():
    records = seqfigures.read_records(RECORDS.read_text())
    assert len(records) == 7
    figures = seqfigures.figures(records)
    assert figures["cold_lock_us"][1] == "ss"
    assert figures["cold_lock_us"][0] == pytest.approx(91.78, abs=1e-9)
    assert figures["ref_loss_us"][1] == "ss"
    assert figures["ref_loss_us"][0] == pytest.approx(0.31, abs=1e-9)
    # the output above the channel counts as much as below it
    assert figures["holdover_pct"][1] == "ff"
    assert figures["holdover_pct"][0] == pytest.approx(0.13, abs=1e-9)
    assert figures["holdover_drift_pct"][0] == pytest.approx(0.14, abs=1e-9)


def test_each_measure_of_one_record():
    records = {(record.case, record.corner): record for record in seqfigures.read_records(RECORDS.read_text())}
    assert seqfigures.cold_lock_us(records["cold_start", "tt"]) == pytest.approx(91.77, abs=1e-9)
    assert seqfigures.ref_loss_us(records["reference_stop", "tt"]) == pytest.approx(0.25, abs=1e-9)
    assert seqfigures.holdover_pct(records["reference_stop", "tt"]) == pytest.approx(0.11, abs=1e-9)
    assert seqfigures.holdover_drift_pct(records["reference_stop", "ss"]) == pytest.approx(0.08, abs=1e-9)


@pytest.mark.parametrize("high", seqfigures.CORNERS)
def test_the_worst_corner_wins_in_any_order(high):
    values = {corner: 1.0 + index * 0.01 for index, corner in enumerate(seqfigures.CORNERS)}
    values[high] = 2.0
    assert seqfigures.worst(values) == (2.0, high)
    assert seqfigures.worst(dict(reversed(list(values.items())))) == (2.0, high)


def test_a_later_fall_or_lock_reads_worse_in_both_orders():
    last = rows()[3]["measured"]["last_edge_s"]
    for slow, fast in (("tt", "ff"), ("ff", "tt")):
        records_text = changed("reference_stop", slow, lock_fall_s=last + 20.04e-6)
        records = seqfigures.read_records(records_text)
        assert seqfigures.figures(records)["ref_loss_us"] == (pytest.approx(20.04, abs=1e-9), slow)
        release = rows()[0]["measured"]["release_s"]
        records = seqfigures.read_records(changed("cold_start", fast, lock_s=release + 150.5e-6))
        assert seqfigures.figures(records)["cold_lock_us"] == (pytest.approx(150.5, abs=1e-9), fast)


def test_a_missing_corner_fails():
    values = [value for value in rows() if not (value["case"] == "reference_stop" and value["corner"] == "ff")]
    with pytest.raises(seqfigures.RecordError, match="ff"):
        seqfigures.figures(seqfigures.read_records(text(values)))
    with pytest.raises(seqfigures.RecordError):
        seqfigures.worst({"tt": 1.0, "ss": 2.0})


def test_a_case_without_its_figure_fails():
    with pytest.raises(seqfigures.RecordError, match="lock_fall_s"):
        seqfigures.figures(seqfigures.read_records(changed("reference_stop", "ss", lock_fall_s=None)))
    values = rows()
    del values[1]["measured"]["lock_s"]
    with pytest.raises(seqfigures.RecordError, match="lock_s"):
        seqfigures.figures(seqfigures.read_records(text(values)))


def test_a_fall_before_the_stop_or_a_sample_off_its_time_fails():
    last = rows()[3]["measured"]["last_edge_s"]
    with pytest.raises(seqfigures.RecordError, match="before the last"):
        seqfigures.figures(seqfigures.read_records(changed("reference_stop", "tt", lock_fall_s=last - 1e-8)))
    with pytest.raises(seqfigures.RecordError, match="early sample"):
        seqfigures.figures(seqfigures.read_records(changed("reference_stop", "tt", early_s=last + 2e-6)))
    with pytest.raises(seqfigures.RecordError, match="before the release"):
        seqfigures.figures(seqfigures.read_records(changed("cold_start", "ff", lock_s=0.0)))


@pytest.mark.parametrize("garble", [
    lambda lines: lines[:2] + [lines[2][:40]] + lines[3:],
    lambda lines: lines + ["not a record"],
    lambda lines: lines + [lines[0]],
    lambda lines: [line.replace('"passed": true', '"passed": "yes"') for line in lines],
    lambda lines: [line.replace('"crash": null', '"crash": 3') for line in lines],
    lambda lines: [line.replace('"release_s": 2e-08', '"release_s": "2e-08"') for line in lines],
    lambda lines: [line.replace('"release_s": 2e-08', '"release_s": NaN') for line in lines],
    lambda lines: [line.replace('"corner": "tt"', '"corner": ""') for line in lines],
    lambda lines: [],
])
def test_a_garbled_record_fails(garble):
    lines = RECORDS.read_text().splitlines()
    with pytest.raises(seqfigures.RecordError):
        seqfigures.read_records("\n".join(garble(lines)))


def test_a_crashed_case_is_an_error_and_not_a_miss():
    records = seqfigures.read_records(RECORDS.read_text())
    seqfigures.check_ran(records)
    values = rows()
    values[6]["crash"] = "AttributeError: no_such_pin"
    with pytest.raises(seqfigures.RecordError, match="no_such_pin"):
        seqfigures.check_ran(seqfigures.read_records(text(values)))


def test_a_figure_whose_case_was_not_run_is_not_read():
    values = [value for value in rows() if value["case"] != "cold_start"]
    figures = seqfigures.figures(seqfigures.read_records(text(values)))
    assert "cold_lock_us" not in figures and "ref_loss_us" in figures
