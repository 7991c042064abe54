import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from muntin.mash import State, accumulated_mean, fraction_word, mash111, state_after, wrapper_parameters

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


# the co-simulation wrapper loaded with a state of the sequence

ROOT = Path(__file__).resolve().parents[1]


def wrapper_moduli(folder, channel, parameters, cycles):
    """The modulus before the first clock and after each of the wrapper's clocks, from Icarus."""
    integer, word = fraction_word(channel)
    settings = {"CYCLES": cycles, "N_INT": integer, "FRAC": word, **parameters}
    vvp = folder / "mash_cosim_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash_cosim_tb", "-o", str(vvp)]
                   + [f"-Pmash_cosim_tb.{name}={value}" for name, value in settings.items()]
                   + [str(ROOT / "rtl/mash111.sv"), str(ROOT / "benches/mash_cosim.sv"),
                      str(ROOT / "tests/rtl/mash_cosim_tb.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True).stdout
    start = re.findall(r"^start (\d+)$", text, re.M)
    moduli = re.findall(r"^modulus (\d+)$", text, re.M)
    assert len(start) == 1 and len(moduli) == cycles
    return [int(start[0])] + [int(value) for value in moduli]


def test_loaded_wrapper_follows_the_sequence_from_the_busiest_window(tmp_path):
    channel, skip, cycles = 23.6, 4700, 230
    state = state_after(channel, skip)
    sequence = wrapper_moduli(tmp_path, channel, wrapper_parameters(channel, state), cycles)
    assert sequence == mash111(channel, cycles + 1, state).tolist()
    assert sequence == mash111(channel, skip + cycles + 1)[skip:].tolist()
    assert len(set(sequence)) >= 5


def test_reset_wrapper_meets_few_moduli(tmp_path):
    sequence = wrapper_moduli(tmp_path, 23.6, {}, 230)
    assert sequence[1:] == mash111(23.6, 230).tolist()
    assert len(set(sequence[1:])) == 3


def test_sequence_from_a_state_continues_the_one_from_reset():
    for channel in CHANNELS:
        whole = mash111(channel, 3000)
        assert (mash111(channel, 1000, state_after(channel, 2000)) == whole[2000:]).all()


def test_accumulated_mean_of_a_known_pattern():
    # 23, 25, 23, 23, 24 repeated accumulates -0.6, 0.8, 0.2, -0.4 and 0 over a period
    assert accumulated_mean(np.tile([23, 25, 23, 23, 24], 200), 23.6) == pytest.approx(0.0, abs=1e-12)
    # one cycle later the sum starts 0.6 below the pattern's mean
    assert accumulated_mean(np.tile([25, 23, 23, 24, 23], 200), 23.6) == pytest.approx(0.6, abs=1e-12)
    with pytest.raises(ValueError):
        accumulated_mean([24], 23.6)


def test_wrapper_refuses_a_state_off_the_divider():
    with pytest.raises(ValueError):
        wrapper_parameters(12.0, State())


def test_cosim_build_refuses_a_garbled_setting(tmp_path):
    result = subprocess.run(["sh", str(ROOT / "scripts/build_cosim.sh"), str(tmp_path), "23", "10066330", "ACC1"],
                            capture_output=True, text=True)
    assert result.returncode == 2
