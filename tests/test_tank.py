import numpy as np
import pytest

from muntin import tank
from muntin.lock import MeasureError


def tank_record(frequency, amplitude=0.6, stop=16e-9, step=2e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    return time, 1.0 + amplitude * np.sin(phase), 1.0 - amplitude * np.sin(phase)


@pytest.mark.parametrize("hertz", [2.21e9, 2.57e9])
def test_frequency_of_a_known_tank(hertz):
    time, positive, negative = tank_record(hertz)
    assert abs(tank.frequency(time, positive, negative, 8e-9, 0.4) / hertz - 1) < 1e-4


def test_swapped_sides_give_the_same_frequency():
    time, positive, negative = tank_record(2.4e9)
    assert abs(tank.frequency(time, negative, positive, 8e-9, 0.4) / 2.4e9 - 1) < 1e-4


def test_a_small_swing_is_refused():
    time, positive, negative = tank_record(2.4e9, amplitude=0.05)
    with pytest.raises(MeasureError, match="did not run"):
        tank.frequency(time, positive, negative, 8e-9, 0.4)


def test_a_run_shorter_than_the_settling_is_refused():
    time, positive, negative = tank_record(2.4e9, stop=6e-9)
    with pytest.raises(MeasureError):
        tank.frequency(time, positive, negative, 8e-9, 0.4)
