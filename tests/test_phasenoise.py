"""Sensitivities solved from coupled steps, and frequency modulation noise."""
import math

import numpy as np
import pytest

from vcomeas.phasenoise import modulation, partial_sensitivities
from vcomeas.record import MeasurementError

# frequency per volt on rail, tail, bases and well
KNOWN = np.array([1.5e9, -5.4e9, 3.6e9, -26e9])


def test_coupled_steps_give_known_sensitivities():
    print("solving four steps that each move every reading")
    moves = np.array([
        [4.0e-3, 0.1e-3, 0.0, 0.0],
        [0.1e-3, -2.7e-3, 0.4e-3, 0.0],
        [0.1e-3, 0.1e-3, 3.7e-3, 0.1e-3],
        [0.9e-3, 0.0, 0.9e-3, 4.0e-3],
    ])
    found = partial_sensitivities(moves, moves @ KNOWN)
    assert found == pytest.approx(KNOWN, rel=1e-9)


def test_single_steps_reduce_to_ratio():
    print("solving steps that move one reading each")
    moves = np.diag([2e-3, 3e-3])
    assert partial_sensitivities(moves, [4e6, -9e6]) == pytest.approx([2e9, -3e9])


@pytest.mark.parametrize("moves, shifts", [
    ([[1e-3, 1e-3], [2e-3, 2e-3]], [1e6, 2e6]),
    ([[1e-3, 0.0], [0.0, 1e-3]], [1e6]),
    ([[1e-3, float("nan")], [0.0, 1e-3]], [1e6, 1e6]),
])
def test_bad_steps_fail(moves, shifts):
    print(f"checking that {moves} with {shifts} fails")
    with pytest.raises(MeasurementError):
        partial_sensitivities(moves, shifts)


def test_modulation_matches_narrowband_fm():
    print("checking (K v)^2 / (2 f^2) against a tone's sidebands")
    # 1 nV rms in 1 Hz is a tone of sqrt(2) nV peak, whose sidebands are each beta / 2 in amplitude
    beta = 30e9 * math.sqrt(2) * 1e-9 / 1e6
    assert modulation(30e9, 1e-9, 1e6) == pytest.approx((beta / 2) ** 2)
    with pytest.raises(MeasurementError):
        modulation(30e9, 1e-9, 0)

