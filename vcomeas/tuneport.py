"""Corner frequency of a low-pass response."""
import numpy as np

from .record import MeasurementError


def corner_frequency(freq, gain):
    """Frequency where a low-pass gain first falls 3 dB under its first point, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise MeasurementError(f"{freq.size} frequencies for {gain.size} gains, not two or more of each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("the response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if not gain[0] > 0:
        raise MeasurementError("the response has no level to fall from")
    level = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if not below.size:
        raise MeasurementError(f"the response does not fall 3 dB below {freq[-1]:g} Hz")
    index = below[0]
    share = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
    return float(10 ** (np.log10(freq[index - 1]) + share * (np.log10(freq[index]) - np.log10(freq[index - 1]))))
