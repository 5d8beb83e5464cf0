"""Figures over several runs, with unequal values in both orders."""
import pytest

from vcomeas.figures import bank_figures, pushing, reversals, tuning_range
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


# Span, steps and reach of the band bank
def test_bank_figures_give_span_steps_and_reach():
    print("three codes, 0.8 and 1.2 GHz apart at TUNE 0.2 V")
    spans, steps, reach = bank_figures({0: (120.0e9, 127.0e9), 1: (119.2e9, 126.5e9), 2: (118.0e9, 125.0e9)})
    assert spans == pytest.approx({0: 7.0e9, 1: 7.3e9, 2: 7.0e9})
    assert steps[0] == pytest.approx((0.8e9, 0.5e9))
    assert steps[1] == pytest.approx((1.2e9, 1.5e9))
    assert reach == pytest.approx(2.0e9)


def test_bank_figures_keep_each_step_in_either_order():
    print("the larger step first, then second")
    _, first, _ = bank_figures({0: (121.0e9, 128.0e9), 1: (119.0e9, 126.0e9), 2: (118.5e9, 125.5e9)})
    _, second, _ = bank_figures({0: (121.0e9, 128.0e9), 1: (120.5e9, 127.5e9), 2: (118.5e9, 125.5e9)})
    assert max(step for step, _ in first.values()) == pytest.approx(2.0e9)
    assert max(step for step, _ in second.values()) == pytest.approx(2.0e9)


def test_a_code_that_does_not_start_leaves_its_steps_and_the_reach_out():
    print("code 2 of three silent")
    spans, steps, reach = bank_figures({0: (120.0e9, 127.0e9), 1: (119.0e9, 126.0e9), 2: None})
    assert sorted(spans) == [0, 1]
    assert sorted(steps) == [0]
    assert reach is None


def test_a_curve_against_the_tune_direction_fails():
    print("a code whose top lies below its start")
    with pytest.raises(MeasurementError):
        bank_figures({0: (127.0e9, 120.0e9), 1: (119.0e9, 126.0e9)})


def test_a_garbled_curve_fails():
    print("a code with NaN for its start")
    with pytest.raises(MeasurementError):
        bank_figures({0: (float("nan"), 127.0e9), 1: (119.0e9, 126.0e9)})
