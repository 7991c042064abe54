import json

import pytest

from muntin import looptable


def test_tables_give_the_model_bench_lock_time():
    # lock_us and lock_channel printed by the model bench run that the tables were copied from
    for corner, channel, lock_us in (("tt", 23.4, 94.68), ("ss", 23.3, 95.76), ("ff", 23.3, 93.67)):
        assert looptable.load(corner).lock_time(channel) * 1e6 == pytest.approx(lock_us, abs=0.006)


def test_channel_point_is_calibrated():
    point = looptable.load("tt").point(23.6)
    assert 0 <= point.band <= 15 and 0 <= point.code <= 31
    assert 0.45 < point.vctrl < 1.35
    assert 0.8e6 < point.fc < 1.2e6


def garble(tmp_path, change):
    record = json.loads((looptable.TABLES / "tt.json").read_text())
    change(record)
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change", [
    lambda record: record.pop("filter"),
    lambda record: record["filter"].update(r1_ohm="6k"),
    lambda record: record["filter"].update(c2_f=-1e-12),
    lambda record: record["icp_a"].pop(),
    lambda record: record["tuning_hz"][3].pop(),
    lambda record: record["tuning_hz"].pop(),
    lambda record: record["load"].update(rest_f=[2e-12]),
])
def test_garbled_table_is_refused(tmp_path, change):
    with pytest.raises(looptable.LoopTableError):
        looptable.read(garble(tmp_path, change))


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(looptable.LoopTableError):
        looptable.load("tt", tmp_path)
