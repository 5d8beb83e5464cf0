"""Frequency, amplitude and power of oscillator records."""
from dataclasses import dataclass

import numpy as np

from .record import MeasurementError, NoOscillation, NotSettled

MIN_PERIODS = 50
MAX_ENVELOPE_CHANGE = 0.01
MIN_POWER_DBM = -20.0
LOAD_OHM = 100.0


def window(record_time, values, start, stop):
    """Cut a vector to start..stop, which must lie inside the record."""
    if start < record_time[0] or stop > record_time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasurementError(f"the window {start:.4g} to {stop:.4g} s is not inside the record "
                               f"({record_time[0]:.4g} to {record_time[-1]:.4g} s)")
    keep = (record_time >= start) & (record_time <= stop)
    if keep.sum() < 4:
        raise MeasurementError("the window holds too few points")
    return record_time[keep], values[keep]


def rising_crossings(time, values):
    """Interpolated times at which the mean-free signal rises through zero."""
    centred = values - values.mean()
    index = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0]
    fraction = -centred[index] / (centred[index + 1] - centred[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, values, min_periods=MIN_PERIODS):
    """Frequency from the first and last rising zero crossings, over whole periods."""
    crossings = rising_crossings(time, values)
    periods = crossings.size - 1
    if periods < min_periods:
        raise NoOscillation(f"only {max(periods, 0)} periods in the window, at least {min_periods} needed")
    return periods / (crossings[-1] - crossings[0]), crossings


def fundamental(time, values, freq, begin, end):
    """Peak amplitude of the component at freq over begin..end (whole periods), by trapezoidal projection."""
    keep = (time >= begin) & (time <= end)
    t, v = time[keep], values[keep]
    if t.size < 8:
        raise MeasurementError("too few points for the fundamental")
    phase = 2 * np.pi * freq * t
    span = t[-1] - t[0]
    cosine = 2 / span * np.trapezoid(v * np.cos(phase), t)
    sine = 2 / span * np.trapezoid(v * np.sin(phase), t)
    return float(np.hypot(cosine, sine))


def power_dbm(amplitude, load=LOAD_OHM):
    """Power of a sine of this peak amplitude across the load, in dBm."""
    if amplitude <= 0:
        return -np.inf
    return float(10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3))


@dataclass
class Oscillation:
    freq: float
    amplitude: float
    power_dbm: float
    envelope_change: float
    common_ratio: float


def oscillation(record, positive, negative, start, stop, load=LOAD_OHM):
    """Measure a differential output between start and stop, failing on a silent or unsettled record."""
    time, diff = window(record.time, record.difference(positive, negative), start, stop)
    _, common = window(record.time, record.common(positive, negative), start, stop)
    freq, crossings = frequency(time, diff)

    # Measure each half over whole periods
    periods = crossings.size - 1
    middle = crossings[periods // 2]
    first = fundamental(time, diff, freq, crossings[0], middle)
    second = fundamental(time, diff, freq, middle, crossings[-1])
    amplitude = fundamental(time, diff, freq, crossings[0], crossings[-1])
    power = power_dbm(amplitude, load)
    if power < MIN_POWER_DBM:
        raise NoOscillation(f"the fundamental is {power:.1f} dBm, below {MIN_POWER_DBM} dBm: no oscillation")
    change = abs(second - first) / max(first, second)
    if change > MAX_ENVELOPE_CHANGE:
        raise NoOscillation(f"the envelope changes by {100 * change:.2f}% between the window's halves: "
                               "growing, decaying or unsettled")
    common_amplitude = fundamental(time, common, freq, crossings[0], crossings[-1])
    return Oscillation(freq, amplitude, power, change, common_amplitude / amplitude)


def trapezoidal_frequency(record, start, stop, freq, step):
    """The tank frequency behind freq, read from a trapezoidal run at a fixed step.

    The trapezoidal rule turns a sinusoid of angular frequency w into one that advances by
    2 atan(w h / 2) a step, so a run reads (2 / h) atan(w h / 2), low by about (w h)^2 / 12.
    The inverse holds only where every step in the window is h.
    """
    time, _ = window(record.time, record.time, start, stop)
    steps = np.diff(time)
    regular = np.abs(steps / step - 1) < 1e-6
    if regular.mean() < 0.99:
        raise MeasurementError(f"only {100 * regular.mean():.1f}% of the steps between {start:.4g} and "
                               f"{stop:.4g} s are {step:.3g} s, so the trapezoidal correction does not hold")
    angle = np.pi * freq * step
    return float(freq * np.tan(angle) / angle)


def settled_oscillation(record, positive, negative, stop, span, limit):
    """Measure the last span before stop, failing unless the span before it gives the same frequency within limit.

    Returns the late window's measurement and the drift from the early window to the late one.
    """
    early = oscillation(record, positive, negative, stop - 2 * span, stop - span)
    late = oscillation(record, positive, negative, stop - span, stop)
    drift = late.freq - early.freq
    if abs(drift) > limit:
        raise NotSettled(f"the frequency moves by {drift / 1e6:.1f} MHz between the two windows "
                               f"before {stop:.4g} s, more than {limit / 1e6:.0f} MHz: not settled")
    return late, drift


def envelope(time, values, period):
    """Half the peak-to-peak value over each whole period, at each period's centre."""
    edges = np.arange(time[0], time[-1] - period, period)
    if edges.size < 2:
        raise MeasurementError("the record is shorter than two periods")
    index = np.searchsorted(time, edges)
    centres, amplitudes = [], []
    for begin, end, edge in zip(index[:-1], index[1:], edges):
        if end - begin < 2:
            raise MeasurementError("the record has fewer than two points in a period")
        chunk = values[begin:end]
        centres.append(edge + period / 2)
        amplitudes.append((chunk.max() - chunk.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def settling_time(time, values, start, final_from, final_to, fraction=0.9):
    """Time from start until the envelope first reaches a fraction of its mean over final_from..final_to."""
    window_time, window_values = window(time, values, final_from, final_to)
    freq, crossings = frequency(window_time, window_values)
    final = fundamental(window_time, window_values, freq, crossings[0], crossings[-1])
    if power_dbm(final) < MIN_POWER_DBM:
        raise MeasurementError(f"the final fundamental is {power_dbm(final):.1f} dBm: no oscillation")
    centres, amplitudes = envelope(time, values, 1 / freq)
    late = amplitudes[(centres >= final_from) & (centres <= final_to)]
    if late.size < 2:
        raise MeasurementError("too few periods in the final window")
    settled = late.mean()
    reached = np.nonzero((centres > start) & (amplitudes >= fraction * settled))[0]
    if reached.size == 0:
        raise MeasurementError("the envelope never reaches its final value")
    return centres[reached[0]] - start, settled, freq
