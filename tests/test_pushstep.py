"""Frequency deviation between a stepped run and its twin."""
import numpy as np
import pytest

from vcomeas.pushstep import deviation
from vcomeas.record import MeasurementError

F0 = 123e9
STEP = 0.4e-12
START, STOP, WINDOW = 2e-9, 22e-9, 0.5e-9


def sine(deviations, begin=0.0, stop=STOP):
    """A 123 GHz sine whose frequency departs by each (from, to, hz) entry, phase continuous."""
    time = np.arange(begin, stop + STEP / 2, STEP)
    offset = np.zeros_like(time)
    for low, high, hz in deviations:
        offset += np.where((time > low) & (time <= high), hz, 0.0)
    phase = 2 * np.pi * (F0 * time + np.concatenate([[0.0], np.cumsum(offset[1:] * np.diff(time))]))
    return time, np.sin(phase)


def test_constant_step_gives_its_deviation():
    print("reading a 3 MHz step after 2 ns against a steady twin")
    found = deviation(*sine([(START, STOP, 3e6)]), *sine([]), START, STOP, WINDOW)
    assert found.peak_hz == pytest.approx(3e6, rel=0.02)
    assert found.before_s < 1e-15


def test_swapped_runs_give_the_opposite_sign():
    print("the steady run less the stepped one reads -3 MHz")
    found = deviation(*sine([]), *sine([(START, STOP, 3e6)]), START, STOP, WINDOW)
    assert found.peak_hz == pytest.approx(-3e6, rel=0.02)


@pytest.mark.parametrize("bumps", [
    [(3e-9, 6e-9, 2e6), (10e-9, 14e-9, -4e6)],
    [(3e-9, 6e-9, -4e6), (10e-9, 14e-9, 2e6)],
])
def test_largest_deviation_is_picked_in_either_order(bumps):
    print(f"picking the larger of two bumps {bumps}")
    found = deviation(*sine(bumps), *sine([]), START, STOP, WINDOW)
    assert found.peak_hz == pytest.approx(-4e6, rel=0.02)


def test_trapezoidal_compression_is_taken_out():
    print("a deviation read at a fixed step is raised by 1 / cos^2(pi f h)")
    plain = deviation(*sine([(START, STOP, 3e6)]), *sine([]), START, STOP, WINDOW)
    corrected = deviation(*sine([(START, STOP, 3e6)]), *sine([]), START, STOP, WINDOW, step=0.4e-12)
    assert corrected.peak_hz / plain.peak_hz == pytest.approx(1 / np.cos(np.pi * F0 * 0.4e-12) ** 2, rel=1e-6)


def test_runs_off_the_fixed_step_fail():
    print("a stepped run whose steps the solver shortened after the step must fail")
    time, values = sine([(START, STOP, 3e6)])
    late = time > START + 1e-9
    time, values = time[~late | (np.arange(time.size) % 4 != 1)], values[~late | (np.arange(time.size) % 4 != 1)]
    with pytest.raises(MeasurementError, match="one grid"):
        deviation(time, values, *sine([]), START, STOP, WINDOW, step=STEP)


def test_a_few_short_steps_at_the_edge_are_taken():
    print("a step's edge may cut a few steps short")
    time, values = sine([(START, STOP, 3e6)])
    time = np.sort(np.append(time, [START + 0.05e-12, START + 10e-12 + 0.05e-12]))
    values = np.interp(time, *sine([(START, STOP, 3e6)]))
    found = deviation(time, values, *sine([]), START, STOP, WINDOW, step=STEP)
    assert found.peak_hz == pytest.approx(3e6 / np.cos(np.pi * F0 * STEP) ** 2, rel=0.02)


def test_runs_that_differ_before_the_step_fail():
    print("a pair that already differs before the step is no twin pair")
    with pytest.raises(MeasurementError, match="before the step"):
        deviation(*sine([(0, STOP, 3e6)]), *sine([]), START, STOP, WINDOW)


def test_truncated_run_fails():
    print("a stepped run that ends at 12 ns must fail")
    with pytest.raises(MeasurementError, match="spans"):
        deviation(*sine([(START, STOP, 3e6)], stop=12e-9), *sine([]), START, STOP, WINDOW)


def test_garbled_run_fails():
    print("a record with NaN must fail")
    time, values = sine([])
    values[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        deviation(time, values, *sine([]), START, STOP, WINDOW)


def test_silent_run_fails():
    print("a run with no oscillation must fail")
    time, _ = sine([])
    with pytest.raises(MeasurementError):
        deviation(time, np.zeros_like(time), *sine([]), START, STOP, WINDOW)
