"""Test board sources: band code, tank noise."""
import re

import numpy as np
import pytest

from vcomeas.board import code_bits, tank_noise, tank_tones
from vcomeas.record import MeasurementError


def tones(text):
    """Amplitude, frequency, delay and phase of each sine source."""
    found = re.findall(r"^Inoise\d+ \S+ \S+ sin\(0 (\S+) (\S+) (\S+) 0 (\S+)\)$", text, re.M)
    return np.array([[float(value) for value in row] for row in found])


def test_code_bits_put_b2_first():
    assert code_bits(4) == (1, 0, 0)
    assert code_bits(1) == (0, 0, 1)
    with pytest.raises(MeasurementError):
        code_bits(8)


def test_tank_tones_carry_the_noise_power_of_the_band():
    # 2e-11 A/rtHz over 50 GHz is 4.47 uA rms
    found = tones(tank_tones(2e-11, seed=3))
    assert found.shape == (101, 4)
    rms = np.sqrt(np.sum(found[:, 0] ** 2) / 2)
    assert rms == pytest.approx(2e-11 * np.sqrt(50e9 * 101 / 100), rel=1e-3)
    assert found[:, 1].min() == pytest.approx(98e9) and found[:, 1].max() == pytest.approx(148e9)


def test_tank_tones_start_late_and_repeat_with_their_seed():
    first = tank_tones(2e-11, seed=3, start=0.2e-9)
    assert tones(first)[:, 2] == pytest.approx(0.2e-9)
    assert first == tank_tones(2e-11, seed=3, start=0.2e-9)
    assert first != tank_tones(2e-11, seed=4, start=0.2e-9)


@pytest.mark.parametrize("density", [0.0, -1e-11, float("nan")])
def test_tank_tones_refuse_a_density_that_is_no_noise(density):
    with pytest.raises(MeasurementError):
        tank_tones(density, seed=1)


def test_tank_noise_times_rise_after_a_late_start():
    # 3 ns plus 0.5 ps steps needs more than four digits
    text = tank_noise(2e-11, seed=5, start=3e-9)
    numbers = [float(word) for word in text.split("pwl(")[1].rstrip(")").split()]
    times = numbers[0::2]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_tank_noise_carries_no_current_at_the_operating_point():
    numbers = [float(word) for word in tank_noise(2e-11, seed=5).split("pwl(")[1].rstrip(")").split()]
    assert numbers[0] == 0.0 and numbers[1] == 0.0
    assert any(value != 0.0 for value in numbers[3::2])
