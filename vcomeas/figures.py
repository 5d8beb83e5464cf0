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
