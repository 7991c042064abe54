import pytest

from muntin import calibration as cal


def oscillator(top_hz=2.58e9, step_hz=26e6, gain_hz_per_level=22.5e6):
    """Count source of an ideal oscillator: 16 bands, a higher band is slower."""
    def count(band, level, cycles):
        frequency = top_hz - step_hz * band + gain_hz_per_level * (level - cal.MID_LEVEL)
        return cal.count_of(frequency, cycles)
    return count


def test_count_of_a_known_frequency():
    # 2.48 GHz over 400 reference cycles at modulus 31 is exactly 320 fdiv cycles
    assert cal.count_of(2.48e9, 400) == 320
    assert cal.count_of(2.48e9 - 1e3, 400) == 319


def test_band_search_picks_the_nearest_band():
    band, seen = cal.band_search(oscillator(), 23.6)
    assert band == 8
    assert len(seen) <= 5


def test_band_search_follows_a_shifted_oscillator():
    fast, _ = cal.band_search(oscillator(top_hz=2.66e9), 23.6)
    slow, _ = cal.band_search(oscillator(top_hz=2.50e9), 23.6)
    assert fast > 8 > slow


def test_band_search_reports_err_bank_when_every_band_is_slow():
    with pytest.raises(cal.CalibrationError) as caught:
        cal.band_search(oscillator(top_hz=2.2e9), 23.6)
    assert caught.value.flag == "err_bank"


def test_band_search_reports_err_bank_when_every_band_is_fast():
    with pytest.raises(cal.CalibrationError) as caught:
        cal.band_search(oscillator(top_hz=3.2e9), 23.6)
    assert caught.value.flag == "err_bank"


def test_slope_of_known_counts_in_both_orders():
    assert cal.slope([750, 757, 765, 772, 779]) == pytest.approx(7.3)
    assert cal.slope([779, 772, 765, 757, 750]) == pytest.approx(-7.3)


def test_slope_weights_the_outer_levels_twice():
    assert cal.slope([0, 0, 0, 0, 10]) == pytest.approx(2.0)
    assert cal.slope([0, 0, 0, 10, 0]) == pytest.approx(1.0)


def test_pump_code_at_the_design_point():
    # 8.1 x 23.6 / 7.3 = 26.2, so 26 units and code 10
    assert cal.pump_code(23.6, 7.3) == 10
    # a quarter more gain: 20.9 units, code 5
    assert cal.pump_code(23.6, 7.3 * 1.25) == 5


def test_pump_code_saturation_is_an_error():
    for level_slope in (3.0, 20.0, -7.3):
        with pytest.raises(cal.CalibrationError) as caught:
            cal.pump_code(23.6, level_slope)
        assert caught.value.flag == "err_pump"


def test_calibrate_end_to_end():
    result = cal.calibrate(oscillator(), 23.6)
    assert result.band == 8
    assert result.counts[4] > result.counts[0]
    assert result.code == 10
