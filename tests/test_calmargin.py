import math

import pytest

from muntin import calibration as cal
from muntin import calmargin


def test_real_count_of_a_known_frequency():
    # 2.48 GHz over 400 reference cycles at modulus 31 is exactly 320 fdiv cycles
    assert calmargin.real_count(2.48e9, cal.BANK_CYCLES) == pytest.approx(320.0)
    assert calmargin.real_count(2.48e9 + 7.75e6 / 2, cal.BANK_CYCLES) == pytest.approx(320.5)
    assert calmargin.count_unit_hz(cal.LEVEL_CYCLES) == pytest.approx(3.1e6)
    for garbled in (-2.4e9, 0.0, math.nan):
        with pytest.raises(ValueError):
            calmargin.real_count(garbled, cal.BANK_CYCLES)


def test_settling_uncertainty_is_the_spread_in_counts():
    corrections = [1.0e6, 1.4e6, 2.45e6, 1.2e6, 0.9e6]
    assert calmargin.settling_uncertainty(corrections, cal.LEVEL_CYCLES) == pytest.approx(0.5)
    assert calmargin.settling_uncertainty(corrections, cal.BANK_CYCLES) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        calmargin.settling_uncertainty(corrections[:4], cal.LEVEL_CYCLES)
    with pytest.raises(ValueError):
        calmargin.settling_uncertainty(corrections[:4] + [math.nan], cal.LEVEL_CYCLES)


def test_trial_margin_on_both_sides_of_its_bound():
    # at N = 31 the target is exactly 400 counts, so a trial keeps its bit from 401 on
    bounds = cal.target(cal.channel_word(31))
    assert calmargin.trial_margin(401.2, bounds) == pytest.approx(0.2)
    assert calmargin.trial_margin(400.95, bounds) == pytest.approx(-0.05)
    assert calmargin.trial_margin(398.5, bounds) == pytest.approx(-2.5)
    assert bounds.below(math.floor(400.95)) and not bounds.below(math.floor(401.2))


def test_zone_margin_inside_and_outside():
    bounds = cal.target(cal.channel_word(31))
    assert (bounds.zone_low, bounds.zone_high) == (397, 403)
    assert calmargin.zone_margin(403.6, bounds) == pytest.approx(0.4)
    assert calmargin.zone_margin(397.3, bounds) == pytest.approx(0.3)
    assert calmargin.zone_margin(404.2, bounds) == pytest.approx(-0.2)
    assert calmargin.zone_margin(396.5, bounds) == pytest.approx(-0.5)


def test_neighbour_margin_takes_the_nearer_turn():
    # target 304.52 at 23.6: band counts 304 against 306 take the following band
    bounds = cal.target(cal.channel_word(23.6))
    assert calmargin.neighbour_margin(304.2, 306.3, bounds) == pytest.approx(0.2)
    # own at 305 is nearer than following at 304, so the own band stays, by 0.1 of own's count
    assert calmargin.neighbour_margin(304.7, 305.9, bounds) == pytest.approx(-0.1)
    # following at 303 against own at 306: own stays until it reaches 307, or following 304
    assert calmargin.neighbour_margin(303.4, 306.8, bounds) == pytest.approx(-0.2)


def test_code_margin_just_inside_and_just_outside_its_rounding():
    # 10 x 8 x 23.25 / s units: s = 40.1 gives 46.38, so 46 units and code 30
    reals = [100.0, 104.0, 108.0, 112.0, 116.05]
    gain = 8 << cal.GAIN_FRACTION_BITS
    inside = calmargin.code_margin(23.25, reals, 30, 1.1, gain)
    assert inside.value == pytest.approx(1860 / 40.1)
    assert inside.units == pytest.approx(46.5 - 1860 / 40.1)
    assert inside.margin == pytest.approx(0.1)
    assert inside.flagged
    outside = calmargin.code_margin(23.25, reals, 31, 1.1, gain)
    assert outside.units == pytest.approx(1860 / 40.1 - 46.5)
    assert outside.margin == pytest.approx(-0.1)
    wide = calmargin.code_margin(23.25, [100.0, 104.0, 108.0, 112.0, 116.25], 30, 0.3, gain)
    assert wide.margin == pytest.approx(1860 / 45.5 - 40.5) and not wide.flagged


def test_code_margin_refuses_garbled_counts():
    with pytest.raises(ValueError):
        calmargin.code_margin(23.6, [100.0, 104.0, 108.0, 112.0], 10, 1.0)
    with pytest.raises(ValueError):
        calmargin.code_margin(23.6, [116.0, 112.0, 108.0, 104.0, 100.0], 10, 1.0)
    with pytest.raises(ValueError):
        calmargin.code_margin(23.6, [100.0, 104.0, math.nan, 112.0, 116.0], 10, 1.0)


def search(top_hz=2.58e9, step_hz=26e6):
    """An ideal bank searched at 23.6, with the real count of every band."""
    def real(band):
        return calmargin.real_count(top_hz - step_hz * band, cal.BANK_CYCLES)
    result = cal.calibrate(lambda band, level, cycles: math.floor(
        calmargin.real_count(top_hz - step_hz * band + 22.5e6 * (level - cal.MID_LEVEL), cycles)), 23.6)
    return result, {band: real(band) for band in range(16)}


def test_band_margins_follow_every_decision_of_the_search():
    result, reals = search()
    margins = calmargin.band_margins(23.6, result, reals, 1.2)
    assert [item.name for item in margins] == ["search_1_b08", "search_2_b12", "search_3_b10", "search_4_b09",
                                               "neighbour_b08_b09", "zone"]
    bounds = cal.target(cal.channel_word(23.6))
    for item, (band, count) in zip(margins[:4], result.bank_steps):
        assert item.value == pytest.approx(reals[band])
        assert (item.margin >= 0) == (not bounds.below(count))
    # band 8 counts 306.07 and band 9 302.71 against a target of 304.52, so band 8 stays until
    # band 9 reaches 303 and band 8 307
    assert result.band == 8
    assert margins[4].margin == pytest.approx(-(307 - reals[8])) and margins[4].flagged
    assert margins[5].margin == pytest.approx(bounds.zone_high + 1 - reals[8])


def test_band_margins_refuse_a_garbled_search():
    result, reals = search()
    steps = list(result.bank_steps)
    swapped = cal.Result(result.band, result.counts, result.slope, result.code, result.bank_counts,
                         tuple([steps[1], steps[0]] + steps[2:]))
    with pytest.raises(ValueError):
        calmargin.band_margins(23.6, swapped, reals, 1.0)
    shifted = dict(reals)
    shifted[12] += 1.0
    with pytest.raises(ValueError):
        calmargin.band_margins(23.6, result, shifted, 1.0)
    short = cal.Result(result.band, result.counts, result.slope, result.code, result.bank_counts, tuple(steps[:4]))
    with pytest.raises(ValueError):
        calmargin.band_margins(23.6, short, reals, 1.0)
    other = cal.Result(9, result.counts, result.slope, result.code, result.bank_counts, result.bank_steps)
    with pytest.raises(ValueError):
        calmargin.band_margins(23.6, other, reals, 1.0)


def test_report_counts_the_flags():
    result, reals = search()
    margins = calmargin.band_margins(23.6, result, reals, 1.2)
    lines = calmargin.report_lines(margins)
    flags = [line for line in lines if line.endswith("_flag = 1")]
    assert lines[-1] == f"cal_margin_flags = {len(flags)}"
    assert len(flags) == sum(item.flagged for item in margins) > 0
    assert "cal_neighbour_b08_b09_own_count = 306.065" in lines
