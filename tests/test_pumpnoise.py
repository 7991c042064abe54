import numpy as np
import pytest

from muntin import pumpnoise
from muntin.blockdeck import BlockError, Corner


def noise_file(path, frequency, current_density):
    voltage = np.sqrt(current_density) * pumpnoise.SENSE_OHMS
    rows = [" frequency onoise_spectrum"] + [f" {f:.8e} {v:.8e}" for f, v in zip(frequency, voltage)]
    path.write_text("\n".join(rows) + "\n")


def test_density_is_the_current_through_the_sense_resistor(tmp_path):
    frequency = np.logspace(3, 9, 61)
    # white floor of 1e-23 A^2/Hz with flicker below 1 MHz
    density = 1e-23 * (1 + 1e6 / frequency)
    noise_file(tmp_path / "n.txt", frequency, density)
    hertz, read = pumpnoise.measure(tmp_path / "n.txt")
    assert read[-1] == pytest.approx(1e-23, rel=1e-4)
    assert pumpnoise.at(hertz, read, 1e6) == pytest.approx(2e-23, rel=1e-3)
    assert pumpnoise.at(hertz, read, 3e4) == pytest.approx(1e-23 * (1 + 1e6 / 3e4), rel=0.02)
    with pytest.raises(BlockError, match="outside"):
        pumpnoise.at(hertz, read, 10)


def test_duty_scaling_and_its_range():
    assert pumpnoise.at_lock(4e-23, 250e-12) == pytest.approx(1e-24)
    with pytest.raises(BlockError):
        pumpnoise.at_lock(4e-23, 12e-9)


def test_a_zero_density_fails(tmp_path):
    noise_file(tmp_path / "n.txt", np.array([1e3, 1e4]), np.array([1e-23, 0.0]))
    with pytest.raises(BlockError, match="not positive"):
        pumpnoise.measure(tmp_path / "n.txt")


def test_deck_turns_both_switches_on():
    text = pumpnoise.deck(Corner("h", "n", ".", 1.8))
    assert "alter vup dc = 1.8\nalter vupb dc = 0\nalter vdn dc = 1.8\nalter vdnb dc = 0" in text
    assert "noisy=0" in text and " klu" not in text
