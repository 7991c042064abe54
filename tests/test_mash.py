import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from muntin.mash import (LATENCY, State, accumulated_mean, fraction_word, mash111, sequence, state_after,
                         wrapper_parameters)

CHANNELS = [23.1, 23.5, 23.6, 24.2, 24.0001, 23.9999]


def test_first_moduli_at_half():
    # the pipeline's fill, then the sequence worked by hand from the accumulators,
    # with the first one starting at 1
    assert list(mash111(23.5, 7)) == [23, 23, 23, 23, 25, 22, 24]
    assert list(sequence(23.5, 4)) == [23, 25, 22, 24]


def test_fraction_words_match_the_rtl_test():
    assert fraction_word(23.6) == (23, 10066330)
    assert fraction_word(24.2) == (24, 3355443)
    assert fraction_word(23.1) == (23, 1677722)


@pytest.mark.parametrize("channel", CHANNELS)
def test_mean_and_range(channel):
    moduli = sequence(channel, 1 << 16)
    assert 20 <= moduli.min() and moduli.max() <= 28
    assert abs(moduli.mean() - channel) < 1 / (1 << 15) + 1 / (1 << 24)


@pytest.mark.parametrize("channel", CHANNELS)
def test_quantisation_phase_is_bounded(channel):
    accumulated = np.cumsum(sequence(channel, 4096) - channel)
    assert np.ptp(accumulated) <= 4


def test_integer_channel_holds_the_modulus():
    assert set(mash111(24.0, 256).tolist()) == {24}


# the single-cycle modulator, whose sequence the pipelined one gives LATENCY cycles later

def single_cycle(channel, cycles):
    integer, word = fraction_word(channel)
    modulus = 1 << 24
    acc1, acc2, acc3, carry2_d, carry3_d, carry3_dd = 1, 0, 0, 0, 0, 0
    moduli = []
    for _ in range(cycles):
        carry1, acc1 = divmod(acc1 + word, modulus)
        carry2, acc2 = divmod(acc2 + acc1, modulus)
        carry3, acc3 = divmod(acc3 + acc2, modulus)
        moduli.append(integer + carry1 + carry2 - carry2_d + carry3 - 2 * carry3_d + carry3_dd)
        carry2_d, carry3_dd, carry3_d = carry2, carry3_d, carry3
    return np.array(moduli)


@pytest.mark.parametrize("channel", CHANNELS + [23.0, 24.0, 23.5 + 2**-24, 24 + 2**-10])
def test_pipelined_sequence_is_the_single_cycle_one_later(channel):
    integer, _ = fraction_word(channel)
    reference = single_cycle(channel, 5000)
    moduli = mash111(channel, LATENCY + 5000)
    assert (moduli[:LATENCY] == integer).all()
    assert (moduli[LATENCY:] == reference).all()
    assert (sequence(channel, 5000) == reference).all()
    assert (mash111(channel, 800, state_after(channel, LATENCY + 4200)) == reference[4200:]).all()


def test_another_shift_reads_as_a_different_sequence():
    reference = single_cycle(23.6, 2000)
    for shift in (0, LATENCY - 1, LATENCY + 1):
        assert not (mash111(23.6, shift + 2000)[shift:] == reference).all()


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
    state = state_after(channel, LATENCY + skip)
    moduli = wrapper_moduli(tmp_path, channel, wrapper_parameters(channel, state), cycles)
    assert moduli == mash111(channel, cycles + 1, state).tolist()
    assert moduli == sequence(channel, skip + cycles + 1)[skip:].tolist()
    assert moduli == single_cycle(channel, skip + cycles + 1)[skip:].tolist()
    assert len(set(moduli)) >= 5


# states in the fill, just past it, and far into the sequence, each for long
# enough that the third stage's carries act
@pytest.mark.parametrize("channel, edges", [(23.1, 1), (24.2, 2), (23.9999, 3), (23.5, 4), (24.0001, 20000),
                                            (23.7, 65536)])
def test_loaded_wrapper_follows_the_python_copy(tmp_path, channel, edges):
    cycles = 3000
    state = state_after(channel, edges)
    moduli = wrapper_moduli(tmp_path, channel, wrapper_parameters(channel, state), cycles)
    assert moduli == mash111(channel, cycles + 1, state).tolist()


def test_reset_wrapper_meets_few_moduli(tmp_path):
    moduli = wrapper_moduli(tmp_path, 23.6, {}, 230)
    assert moduli[1:] == mash111(23.6, 230).tolist()
    assert moduli[:LATENCY + 1] == [23] * (LATENCY + 1)
    assert len(set(moduli[1:])) == 3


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
    with pytest.raises(ValueError):
        wrapper_parameters(32.5, State())


def test_wrapper_parameters_name_every_register():
    parameters = wrapper_parameters(23.6, state_after(23.6, 100))
    assert set(parameters) == {"ACC1", "ACC2", "ACC3", "CARRY1", "CARRY1_D", "CARRY2", "CARRY2_D", "CARRY3",
                               "CARRY3_D", "EARLY", "ENABLE_D", "ENABLE_DD", "P_START"}
    assert parameters["P_START"] == mash111(23.6, 101)[-1] - 16


def test_cosim_build_refuses_a_garbled_setting(tmp_path):
    result = subprocess.run(["sh", str(ROOT / "scripts/build_cosim.sh"), str(tmp_path), "23", "10066330", "ACC1"],
                            capture_output=True, text=True)
    assert result.returncode == 2
