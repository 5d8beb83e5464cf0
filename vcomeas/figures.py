"""Figures taken over several runs."""
from .record import MeasurementError

REVERSAL = 50e6


def reversals(freqs, step=REVERSAL):
    """Steps of a tuning curve against its overall direction by more than step."""
    if len(freqs) < 2:
        raise MeasurementError("a tuning curve needs two points or more")
    direction = 1 if freqs[-1] >= freqs[0] else -1
    return sum(1 for low, high in zip(freqs, freqs[1:]) if direction * (high - low) < -step)


def pushing(freqs):
    """Largest frequency change per volt between neighbouring supplies, from {supply: frequency}."""
    supplies = sorted(freqs)
    if len(supplies) < 2:
        raise MeasurementError("pushing needs two supplies or more")
    return max(abs(freqs[high] - freqs[low]) / (high - low) for low, high in zip(supplies, supplies[1:]))


def tuning_range(low, high):
    """Span between two frequencies in percent of their centre."""
    if not 0 < low < high:
        raise MeasurementError(f"a tuning range needs 0 < low < high, not {low} and {high}")
    return 200 * (high - low) / (high + low)


def bank_figures(curves):
    """Span of each code, its step to the next code at both tune ends, and the bank's reach.

    curves maps each code to its (low, high) frequencies at the two tune ends, or to None where the
    code did not start; steps and the reach that touch such a code are left out.
    """
    spans, steps = {}, {}
    for code, curve in curves.items():
        if curve is None:
            continue
        low, high = curve
        if not 0 < low < high:
            raise MeasurementError(f"code {code} runs from {low} to {high}, not upwards with tune")
        spans[code] = high - low
    for code in sorted(spans):
        if code + 1 in spans:
            steps[code] = (curves[code][0] - curves[code + 1][0], curves[code][1] - curves[code + 1][1])
    ends = min(curves), max(curves)
    reach = curves[ends[0]][0] - curves[ends[1]][0] if all(end in spans for end in ends) else None
    return spans, steps, reach
