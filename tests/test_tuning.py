import pytest

from muntin import tuning

HEADER = "band,level,frequency_hz\n"


def table(rows):
    return HEADER + "".join(f"{band},{level},{frequency}\n" for band, level, frequency in rows)


def linear_rows(top=2.58e9, step=26e6, per_level=22.5e6):
    return [(band, level, top - step * band + per_level * (level - 2))
            for band in range(16) for level in range(5)]


def test_reads_a_whole_table(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_text(table(linear_rows()))
    tuned = tuning.read_tuning(path)
    assert tuned.frequency(0, 2) == pytest.approx(2.58e9)
    assert tuned.frequency(15, 4) == pytest.approx(2.58e9 - 15 * 26e6 + 45e6)
    # a higher band is slower, a higher level faster
    assert tuned.frequency(1, 2) < tuned.frequency(0, 2) < tuned.frequency(0, 3)
    assert tuned.span(8) == pytest.approx((2.372e9 - 45e6, 2.372e9 + 45e6))


def test_span_takes_the_extremes_in_either_order(tmp_path):
    rows = [(band, level, 2.4e9 - 1e6 * level) for band in range(16) for level in range(5)]
    path = tmp_path / "tt.csv"
    path.write_text(table(rows))
    assert tuning.read_tuning(path).span(3) == (2.396e9, 2.4e9)


def test_loop_frequency_stops_at_the_band_edges(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_text(table(linear_rows()))
    tuned = tuning.read_tuning(path)
    low, high = tuned.span(8)
    assert tuning.loop_frequency(tuned, 8, 2.36e9) == 2.36e9
    assert tuning.loop_frequency(tuned, 8, 2.5e9) == high
    assert tuning.loop_frequency(tuned, 8, 2.2e9) == low


def test_scaled_table_moves_every_frequency(tmp_path):
    path = tmp_path / "tt.csv"
    path.write_text(table(linear_rows()))
    tuned = tuning.read_tuning(path)
    assert tuned.scaled(0.5).frequency(4, 1) == pytest.approx(0.5 * tuned.frequency(4, 1))


@pytest.mark.parametrize("text", [
    "",
    "band,level,freq\n" + table(linear_rows())[len(HEADER):],
    table(linear_rows()[:-1]),
    table(linear_rows() + [(3, 2, 2.4e9)]),
    table(linear_rows()[:-1] + [(15, 5, 2.4e9)]),
    table(linear_rows()[:-1] + [(15, 4, "fast")]),
    table(linear_rows()[:-1] + [(15, 4, -2.4e9)]),
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "tt.csv"
    path.write_text(text)
    with pytest.raises(tuning.TuningError):
        tuning.read_tuning(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.load("nocorner", tmp_path)
