import random
import re
from pathlib import Path

import pytest

from muntin import calibration as cal

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "pll_pkg.sv"


def oscillator(top_hz=2.58e9, step_hz=26e6, gain_hz_per_level=22.5e6):
    """Count source of an ideal oscillator: 16 bands, a higher band is slower."""
    def count(band, level, cycles):
        frequency = top_hz - step_hz * band + gain_hz_per_level * (level - cal.MID_LEVEL)
        return cal.count_of(frequency, cycles)
    return count


def package_constants():
    text = PACKAGE.read_text()
    plain = dict(re.findall(r"localparam int (\w+) = (\d+);", text))
    words = dict(re.findall(r"localparam logic \[[^\]]+\] (\w+) = \d+'d(\d+);", text))
    channels = {
        name: (int(integer) << cal.FRACTION_BITS) + int(fraction)
        for name, integer, fraction in re.findall(
            r"localparam logic \[[^\]]+\] (\w+) = \{5'd(\d+), 24'd(\d+)\};", text)
    }
    return plain, words, channels


def test_count_of_a_known_frequency():
    # 2.48 GHz over 400 reference cycles at modulus 31 is exactly 320 fdiv cycles
    assert cal.count_of(2.48e9, 400) == 320
    assert cal.count_of(2.48e9 - 1e3, 400) == 319


def test_channel_word_at_the_range_ends():
    assert cal.channel_word(23.1) == (23 << 24) + 1677722
    assert cal.channel_word(24.2) == (24 << 24) + 3355443
    assert cal.channel_word(24) == 24 << 24
    assert cal.channel_word(23.5) == (23 << 24) + (1 << 23)


def test_package_holds_the_same_constants():
    plain, words, channels = package_constants()
    assert int(plain["CAL_MODULUS"]) == cal.CAL_MODULUS
    assert int(plain["BANK_COUNT"]) == cal.BANK_CYCLES
    assert int(plain["LEVEL_COUNT"]) == cal.LEVEL_CYCLES
    assert int(plain["LEVELS"]) == cal.LEVELS
    assert int(plain["BANK_STEPS"]) == cal.BANK_STEPS
    assert int(plain["FRACTION_BITS"]) == cal.FRACTION_BITS
    assert int(plain["GAIN_FRACTION_BITS"]) == cal.GAIN_FRACTION_BITS
    assert int(words["GAIN_RESET"]) == cal.GAIN_WORD
    assert int(words["ZONE_RESET"]) == cal.ZONE_HALF_WIDTH
    assert channels["CHANNEL_MIN"] == cal.CHANNEL_MIN
    assert channels["CHANNEL_MAX"] == cal.CHANNEL_MAX


def test_zone_edges_in_both_directions():
    # at N = 31 the target is exactly 400 counts
    word = cal.channel_word(31)
    assert cal.deviation(400, word) == 0
    assert cal.in_zone(403, word) and cal.in_zone(397, word)
    assert not cal.in_zone(404, word) and not cal.in_zone(396, word)
    assert cal.deviation(401, word) == -cal.deviation(399, word) > 0


def test_band_search_picks_the_nearest_band():
    band, steps = cal.band_search(oscillator(), 23.6)
    assert band == 8
    assert [step for step, _ in steps] == [8, 12, 10, 9, 9]


def test_band_search_follows_a_shifted_oscillator():
    fast, _ = cal.band_search(oscillator(top_hz=2.66e9), 23.6)
    slow, _ = cal.band_search(oscillator(top_hz=2.50e9), 23.6)
    assert fast > 8 > slow


def test_band_search_measures_band_zero_last():
    band, steps = cal.band_search(oscillator(top_hz=2.365e9), 23.6)
    assert band == 0
    assert [step for step, _ in steps] == [8, 4, 2, 1, 0]


def test_band_search_measures_the_top_band_twice():
    band, steps = cal.band_search(oscillator(top_hz=2.755e9), 23.6)
    assert band == 15
    assert [step for step, _ in steps] == [8, 12, 14, 15, 15]


def test_neighbour_check_takes_the_closer_band():
    # target 304.5 counts: band 5 counts 306 and band 6 counts 304, so band 6 wins
    counts = {8: 296, 4: 310, 6: 304, 5: 306}
    band, steps = cal.band_search(lambda band, level, cycles: counts[band], 23.6)
    assert band == 6
    assert [step for step, _ in steps] == [8, 4, 6, 5, 6]
    # and band 5 when it is the closer one
    counts = {8: 296, 4: 310, 6: 302, 5: 305}
    band, _ = cal.band_search(lambda band, level, cycles: counts[band], 23.6)
    assert band == 5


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
    assert cal.slope_sum([0, 0, 0, 0, 10]) == 20
    assert cal.slope_sum([0, 0, 0, 10, 0]) == 10
    assert cal.slope_sum([10, 0, 0, 0, 0]) == -20


def test_slope_refuses_a_short_list():
    with pytest.raises(ValueError):
        cal.slope_sum([750, 757, 765, 772])


def test_pump_code_at_the_design_point():
    # 8.1 x 23.6 / 7.3 = 26.2, so 26 units and code 10
    assert cal.pump_code(23.6, 73, gain=round(8.1 * 2**11)) == 10
    # a quarter more gain: 20.9 units, code 5
    assert cal.pump_code(23.6, round(73 * 1.25), gain=round(8.1 * 2**11)) == 5


def test_pump_code_rounds_half_up():
    # 8 x 23.25 / 4 is exactly 46.5 units
    assert cal.pump_code(23.25, 40, gain=8 << cal.GAIN_FRACTION_BITS) == 31
    below = 23.25 - 2.0**-cal.FRACTION_BITS
    assert cal.pump_code(below, 40, gain=8 << cal.GAIN_FRACTION_BITS) == 30


def test_pump_code_saturation_is_an_error():
    for level_slope_sum in (30, 200, -73, 0):
        with pytest.raises(cal.CalibrationError) as caught:
            cal.pump_code(23.6, level_slope_sum)
        assert caught.value.flag == "err_pump"
    # exactly 48 units is one past the top code
    with pytest.raises(cal.CalibrationError):
        cal.pump_code(24, 40, gain=8 << cal.GAIN_FRACTION_BITS)


def test_calibrate_end_to_end():
    result = cal.calibrate(oscillator(), 23.6, gain=round(8.1 * 2**11))
    assert result.band == 8
    assert result.counts[4] > result.counts[0]
    assert result.code == 10
    assert len(result.bank_steps) == cal.BANK_STEPS


def test_target_form_agrees_with_the_exact_deviation():
    # T whole (N = 31), 2T whole and T not (31 << 19 gives T = 12.5), and ordinary channels
    words = [cal.channel_word(31), 31 << 19, 31 << 20, cal.channel_word(23.1), cal.channel_word(24.2)]
    words += [(23 << 24) + (1 << 23)]
    draw = random.Random(3)
    words += [draw.randrange(cal.CHANNEL_MIN, cal.CHANNEL_MAX + 1) for _ in range(40)]
    for word in words:
        bounds = cal.target(word)
        centre = cal.BANK_CYCLES * word // (cal.CAL_MODULUS << cal.FRACTION_BITS)
        counts = range(max(0, centre - 8), centre + 9)
        assert bounds.floor == centre
        for count in counts:
            assert bounds.below(count) == (cal.deviation(count, word) <= 0)
            assert bounds.holds(count) == cal.in_zone(count, word)
            for other in counts:
                exact = abs(cal.deviation(count, word)) < abs(cal.deviation(other, word))
                assert bounds.closer(count, other) == exact, (word, count, other)


def test_pump_units_agree_with_exact_rounding():
    draw = random.Random(5)
    for _ in range(2000):
        gain = draw.randrange(1, 2**16)
        word = draw.randrange(cal.CHANNEL_MIN, cal.CHANNEL_MAX + 1)
        total = draw.randrange(1, 400)
        exact = (2 * 10 * gain * word + (total << 35)) // (total << 36)
        try:
            code = cal.pump_code(word / 2**cal.FRACTION_BITS, total, gain)
        except cal.CalibrationError:
            assert not 16 <= exact <= 47
        else:
            assert code + cal.CODE_OFFSET == exact
