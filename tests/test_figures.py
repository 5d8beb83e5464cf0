"""Figures over several runs, with unequal values in both orders."""
import pytest

from vcomeas.figures import pushing, reversals, tuning_range
from vcomeas.record import MeasurementError


def test_a_rising_curve_has_no_reversal():
    assert reversals([120e9, 121e9, 122.5e9, 124e9]) == 0


def test_a_dip_is_counted_in_either_direction():
    rising = [120e9, 121e9, 120.9e9, 124e9]
    assert reversals(rising) == 1
    assert reversals(rising[::-1]) == 1


def test_a_step_under_50_mhz_is_not_a_reversal():
    assert reversals([120e9, 121e9, 120.96e9, 124e9]) == 0


def test_pushing_takes_the_larger_slope_in_both_orders():
    first = {3.0: 123.00e9, 3.3: 123.03e9, 3.6: 123.21e9}
    second = {3.0: 123.00e9, 3.3: 123.18e9, 3.6: 123.21e9}
    assert pushing(first) == pytest.approx(0.6e9)
    assert pushing(second) == pytest.approx(0.6e9)


def test_pushing_counts_a_falling_frequency():
    assert pushing({3.0: 123.2e9, 3.3: 123.0e9, 3.6: 123.0e9}) == pytest.approx(0.2e9 / 0.3)


def test_pushing_needs_two_supplies():
    with pytest.raises(MeasurementError):
        pushing({3.3: 123e9})


def test_tuning_range():
    assert tuning_range(110e9, 130e9) == pytest.approx(16.6667, rel=1e-4)
    with pytest.raises(MeasurementError):
        tuning_range(130e9, 110e9)
