import numpy as np
import pytest

from muntin.mash import fraction_word, mash111

CHANNELS = [23.1, 23.5, 23.6, 24.2, 24.0001, 23.9999]


def test_first_moduli_at_half():
    # worked by hand from the accumulators, with the first one starting at 1
    assert list(mash111(23.5, 4)) == [23, 25, 22, 24]


def test_fraction_words_match_the_rtl_test():
    assert fraction_word(23.6) == (23, 10066330)
    assert fraction_word(24.2) == (24, 3355443)
    assert fraction_word(23.1) == (23, 1677722)


@pytest.mark.parametrize("channel", CHANNELS)
def test_mean_and_range(channel):
    moduli = mash111(channel, 1 << 16)
    assert 20 <= moduli.min() and moduli.max() <= 28
    assert abs(moduli.mean() - channel) < 1 / (1 << 15) + 1 / (1 << 24)


@pytest.mark.parametrize("channel", CHANNELS)
def test_quantisation_phase_is_bounded(channel):
    accumulated = np.cumsum(mash111(channel, 4096) - channel)
    assert np.ptp(accumulated) <= 4


def test_integer_channel_holds_the_modulus():
    assert set(mash111(24.0, 256).tolist()) == {24}
