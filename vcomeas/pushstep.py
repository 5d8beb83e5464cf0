"""Frequency deviation between two runs that differ by a supply step."""
from dataclasses import dataclass

import numpy as np

from .record import MeasurementError
from .waveform import rising_crossings

# The runs are the same deck up to the step, so their crossings must agree there to this.
TWIN_TOLERANCE = 1e-15
# Breakpoints at the step's edge shorten a few steps; any more means the solver chose the step.
REGULAR_SHARE = 0.99


@dataclass
class Deviation:
    peak_hz: float
    peak_at: float
    centres: np.ndarray
    deviations: np.ndarray
    before_s: float


def paired_crossings(time_a, values_a, time_b, values_b):
    """Rising zero crossings of two runs paired by nearest time, as two equal arrays."""
    first, second = rising_crossings(time_a, values_a), rising_crossings(time_b, values_b)
    if first.size < 2 or second.size < 2:
        raise MeasurementError(f"{first.size} and {second.size} crossings are too few to pair")
    period = np.median(np.diff(second))
    index = np.clip(np.searchsorted(second, first), 1, second.size - 1)
    nearer = np.where(np.abs(second[index - 1] - first) < np.abs(second[index] - first), index - 1, index)
    paired = second[nearer]
    keep = np.abs(paired - first) < period / 4
    if keep.sum() < 0.9 * min(first.size, second.size):
        raise MeasurementError("the two runs' crossings do not pair: different frequencies or no oscillation")
    return first[keep], paired[keep], 1 / period


def regular_share(time, start, stop, step):
    """Share of the time steps between start and stop that are step."""
    keep = (time >= start) & (time <= stop)
    steps = np.diff(time[keep])
    if steps.size == 0:
        raise MeasurementError(f"no time steps between {start:.4g} and {stop:.4g} s")
    return float(np.mean(np.abs(steps / step - 1) < 1e-6))


def deviation(time_a, values_a, time_b, values_b, start, stop, window, step=None):
    """Frequency of run a less that of run b in sliding windows from start to stop, and its peak.

    Both runs must hold crossings from a window before start on, and agree there. With step,
    the trapezoidal rule's compression of a frequency difference at that fixed step is taken out,
    and both runs must have taken that step throughout.
    """
    if not 0 < window < stop - start:
        raise MeasurementError(f"a window of {window:g} s does not fit between {start:g} and {stop:g} s")
    for time, values in ((time_a, values_a), (time_b, values_b)):
        if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
            raise MeasurementError("a record holds NaN or infinite values")
        if time[0] > start - window or time[-1] < stop * (1 - 1e-9):
            raise MeasurementError(f"a record spans {time[0]:.4g} to {time[-1]:.4g} s, not {start - window:.4g} "
                                   f"to {stop:.4g} s")
    # check that both runs kept the fixed step
    # Where the solver shortens steps on its own, the twins integrate on different grids, and the
    # difference of their integration errors reads as a deviation.
    if step is not None:
        for label, time in (("stepped", time_a), ("steady", time_b)):
            share = regular_share(time, start - window, stop, step)
            if share < REGULAR_SHARE:
                raise MeasurementError(f"only {100 * share:.1f}% of the {label} run's steps are {step:.3g} s, "
                                       f"so the twins do not share one grid")
    first, second, freq = paired_crossings(time_a, values_a, time_b, values_b)
    shift = first - second

    # check that the runs agree before the step
    before = shift[(first >= start - window) & (first < start)]
    if before.size < 2:
        raise MeasurementError("no crossings in the window before the step")
    if np.max(np.abs(before)) > TWIN_TOLERANCE:
        raise MeasurementError(f"the runs differ by {np.max(np.abs(before)):.3g} s before the step: not a twin pair")

    # fit the growth of the time shift in each window
    centres, deviations = [], []
    for begin in np.arange(start, stop - window * (1 - 1e-9), window / 4):
        keep = (first >= begin) & (first <= begin + window)
        if keep.sum() < 8:
            raise MeasurementError(f"only {keep.sum()} crossings in the window from {begin:.4g} s")
        slope = np.polyfit(first[keep] - begin, shift[keep], 1)[0]
        centres.append(begin + window / 2)
        deviations.append(-freq * slope)
    deviations = np.array(deviations)
    if step is not None:
        deviations = deviations / np.cos(np.pi * freq * step) ** 2
    worst = int(np.argmax(np.abs(deviations)))
    return Deviation(float(deviations[worst]), float(centres[worst]), np.array(centres), deviations,
                     float(np.max(np.abs(before))))
