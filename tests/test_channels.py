import numpy as np
import pytest

from muntin import channels, loopmodel
from muntin.channels import Channel, Filter, ModelError

VDD = 1.8
GAIN_HZ_V = 101.6e6
FILTER = Filter(r1=6e3, c1=185e-12, c2=2.1e-12, r3=5.1e3, c3=0.4e-12, varactor=2.2e-12)
CURRENTS = {0: 151e-6, 11: 252e-6, 31: 431e-6}


def linear_table(top_hz=2.58e9, step_hz=26e6, gain=GAIN_HZ_V, bend=0.0):
    volts = channels.level_voltages(VDD)
    return np.array([[top_hz - step_hz * band + gain * (v - VDD / 2) + bend * (v - VDD / 2) ** 2
                      for v in volts] for band in range(channels.BANDS)])


def write_tuning(path, table, skip=None):
    lines = ["band,level,frequency_hz"]
    for band in range(table.shape[0]):
        for level in range(table.shape[1]):
            if (band, level) != skip:
                lines.append(f"{band},{level},{table[band, level]:.1f}")
    path.write_text("\n".join(lines) + "\n")
    return path


# tables

def test_tuning_csv_round_trip(tmp_path):
    table = linear_table()
    assert np.allclose(channels.read_tuning(write_tuning(tmp_path / "t.csv", table)), table, atol=0.1)


def test_tuning_csv_with_a_missing_row_raises(tmp_path):
    with pytest.raises(ModelError):
        channels.read_tuning(write_tuning(tmp_path / "t.csv", linear_table(), skip=(7, 3)))


def test_tuning_csv_with_nan_raises(tmp_path):
    path = write_tuning(tmp_path / "t.csv", linear_table())
    path.write_text(path.read_text().replace("\n3,2,", "\n3,2,nan\n#", 1))
    with pytest.raises(ModelError):
        channels.read_tuning(path)


def test_tuning_csv_with_a_wrong_header_raises(tmp_path):
    path = write_tuning(tmp_path / "t.csv", linear_table())
    path.write_text(path.read_text().replace("frequency_hz", "frequency_ghz"))
    with pytest.raises(ModelError):
        channels.read_tuning(path)


def test_missing_tuning_file_raises(tmp_path):
    with pytest.raises(ModelError):
        channels.read_tuning(tmp_path / "absent.csv")


def test_current_csv_and_interpolation(tmp_path):
    path = tmp_path / "icp.csv"
    path.write_text("code,current_a\n0,151e-6\n11,252e-6\n31,431e-6\n")
    table = channels.read_currents(path)
    assert channels.pump_current(table, 11) == pytest.approx(252e-6)
    assert channels.pump_current(table, 21) == pytest.approx(252e-6 + 179e-6 / 2)
    with pytest.raises(ModelError):
        channels.pump_current({0: 151e-6, 11: 252e-6}, 12)


def test_garbled_current_table_raises(tmp_path):
    path = tmp_path / "icp.csv"
    path.write_text("code,current_a\n0,151e-6\n11,nan\n")
    with pytest.raises(ModelError):
        channels.read_currents(path)
    path.write_text("code,current_a\n0,151e-6\n0,152e-6\n")
    with pytest.raises(ModelError):
        channels.read_currents(path)


def test_unit_current_of_an_exact_dac():
    currents = {code: (16 + code) * 9.2e-6 for code in (0, 11, 31)}
    assert channels.unit_current(currents) == pytest.approx(9.2e-6)


# tuning line

def test_linear_table_gives_the_exact_gain_and_voltage():
    table = linear_table()
    vctrl, kvco = channels.lock_point(table[8], VDD, 2.36e9)
    # band 8 is 2.372 GHz at mid-level
    assert kvco == pytest.approx(GAIN_HZ_V, rel=1e-9)
    assert vctrl == pytest.approx(0.9 - 12e6 / GAIN_HZ_V, rel=1e-9)


def test_local_gain_differs_from_the_fit_on_a_bent_line():
    table = linear_table(bend=-40e6)
    vctrl, kvco = channels.lock_point(table[8], VDD, 2.36e9)
    assert kvco == pytest.approx(GAIN_HZ_V - 2 * 40e6 * (vctrl - 0.9), rel=1e-9)
    assert channels.fit_gain(table[8], VDD) == pytest.approx(GAIN_HZ_V, rel=1e-9)


def test_lock_outside_the_band_raises():
    with pytest.raises(ModelError):
        channels.lock_point(linear_table()[8], VDD, 2.50e9)


def test_falling_band_raises():
    with pytest.raises(ModelError):
        channels.lock_point(linear_table()[8][::-1], VDD, 2.36e9)


def test_calibration_picks_the_band_of_a_known_line():
    point = channels.channel_point(linear_table(), CURRENTS, FILTER, VDD, 23.6)
    # 2.36 GHz is 12 MHz below band 8's mid-level and 14 MHz above band 9's
    assert point.band == 8
    assert point.kvco == pytest.approx(GAIN_HZ_V, rel=1e-9)
    loop = loopmodel.Loop(icp=point.icp, r1=6e3, c1=185e-12, c2=2.1e-12, r3=5.1e3, c3=0.4e-12,
                          varactor=2.2e-12, kvco=GAIN_HZ_V, n=23.6)
    assert point.fc == pytest.approx(loopmodel.crossover(loop))


# worst channel

def point(channel, fc, pm):
    return Channel(channel, 8, 10, 7.3, 0.9, 1e8, 1e8, 240e-6, fc, pm)


def test_worst_in_both_orders():
    points = [point(23.1, 0.93e6, 66.0), point(23.5, 1.05e6, 61.5), point(24.2, 0.97e6, 63.0)]
    for order in (points, points[::-1]):
        worst = channels.worst(order)
        assert worst.bw_min.channel == 23.1
        assert worst.bw_max.channel == 23.5
        assert worst.bw_worst.channel == 23.1
        assert worst.pm_min.channel == 23.5


def test_worst_bandwidth_can_be_the_high_one():
    points = [point(23.1, 0.96e6, 60.0), point(23.5, 1.09e6, 62.0)]
    for order in (points, points[::-1]):
        assert channels.worst(order).bw_worst.channel == 23.5
        assert channels.worst(order).pm_min.channel == 23.1


def test_worst_of_nothing_raises():
    with pytest.raises(ModelError):
        channels.worst([])


def test_sweep_covers_every_channel():
    points = channels.sweep(linear_table(), CURRENTS, FILTER, VDD)
    assert [p.channel for p in points] == list(channels.CHANNELS)
    assert channels.CHANNELS[0] == 23.1 and channels.CHANNELS[-1] == 24.2 and len(channels.CHANNELS) == 12
    assert all(0.8e6 < p.fc < 1.2e6 for p in points)


def test_centred_gain_centres_the_crossover():
    currents = {code: (16 + code) * 9.2e-6 for code in range(32)}
    gain = channels.centred_gain(linear_table(), currents, FILTER, VDD)
    results = []
    for channel in channels.CHANNELS:
        p = channels.channel_point(linear_table(), currents, FILTER, VDD, channel)
        # the crossover with the unrounded code that this gain asks for
        icp = gain * channel / p.slope * 9.2e-6
        loop = channels.loop_at(FILTER, icp, p.kvco, channel)
        results.append(loopmodel.crossover(loop))
    low, high = min(results), max(results)
    assert 1e6 / low - 1 == pytest.approx(1 - 1e6 / high, abs=0.01)


def test_report_names_the_worst_channels():
    points = [point(23.1, 0.93e6, 66.0), point(23.5, 1.05e6, 61.5)]
    lines = channels.report_lines(points)
    assert "bw_mhz = 0.930" in lines and "bw_channel = 23.1" in lines
    assert "pm_deg = 61.50" in lines and "pm_channel = 23.5" in lines
    assert "pump_code_235 = 10" in lines


def test_a_table_measured_on_demand_reads_only_what_the_calibration_needs():
    table = linear_table()
    asked = set()

    def frequency(band, level):
        asked.add((band, level))
        return table[band, level]

    point = channels.channel_point(frequency, CURRENTS, FILTER, VDD, 23.6)
    assert point == channels.channel_point(table, CURRENTS, FILTER, VDD, 23.6)
    assert {(8, level) for level in range(5)} <= asked
    assert {level for _, level in asked - {(8, level) for level in range(5)}} == {2}
    assert len(asked) < 16
    assert channels.lock_of(frequency, VDD, 23.6) == (8, pytest.approx(point.vctrl))


def test_a_filter_per_lock_voltage_moves_the_margin():
    table = linear_table()
    light = channels.channel_point(table, CURRENTS, FILTER, VDD, 23.6)
    seen = []

    def heavy(band, vctrl):
        seen.append((band, vctrl))
        return Filter(FILTER.r1, FILTER.c1, FILTER.c2, FILTER.r3, FILTER.c3, varactor=4.4e-12)

    loaded = channels.channel_point(table, CURRENTS, heavy, VDD, 23.6)
    assert seen == [(8, pytest.approx(light.vctrl))]
    assert loaded.pm < light.pm - 2
    assert channels.centred_gain(table, CURRENTS, heavy, VDD) != pytest.approx(
        channels.centred_gain(table, CURRENTS, FILTER, VDD), rel=1e-3)
