"""Frequency, amplitude and start-up measurement on synthetic records."""
import numpy as np
import pytest

from vcomeas.record import MeasurementError, Record
from vcomeas.waveform import (envelope, frequency, fundamental, oscillation, power_dbm, settled_oscillation, settling_time,
                              trapezoidal_frequency)

FREQ = 122.7e9
STOP = 1.2e-9


def uneven_time(stop=STOP, step=0.05e-12, seed=7):
    """A time axis with uneven steps, as a variable-step simulator writes it."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.0, int(stop / step * 1.6))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def differential(time, amplitude, freq=FREQ, common=0.0, offset=2.9):
    """OUTP and OUTN of a differential sine with a common-mode part."""
    signal = 0.5 * amplitude * np.sin(2 * np.pi * freq * time)
    shared = common * np.sin(2 * np.pi * freq * time)
    return {"v(outp)": offset + signal + shared, "v(outn)": offset - signal + shared}


def test_frequency_of_a_known_sine():
    time = uneven_time()
    measured, _ = frequency(time, np.sin(2 * np.pi * FREQ * time))
    assert measured == pytest.approx(FREQ, rel=1e-5)


def test_frequency_is_not_doubled_by_a_distorted_wave():
    time = uneven_time()
    wave = np.sin(2 * np.pi * FREQ * time) + 0.4 * np.sin(4 * np.pi * FREQ * time)
    measured, _ = frequency(time, wave)
    assert measured == pytest.approx(FREQ, rel=1e-4)


def test_frequency_needs_fifty_periods():
    time = uneven_time(stop=40 / FREQ)
    with pytest.raises(MeasurementError, match="periods"):
        frequency(time, np.sin(2 * np.pi * FREQ * time))


def test_power_of_a_known_amplitude():
    # 0.3 V peak across 100 ohm is 0.45 mW
    assert power_dbm(0.3) == pytest.approx(10 * np.log10(0.45), abs=1e-9)
    assert power_dbm(0.6) - power_dbm(0.3) == pytest.approx(6.0206, abs=1e-3)


def test_fundamental_of_a_known_amplitude():
    time = uneven_time()
    wave = 0.37 * np.cos(2 * np.pi * FREQ * time + 0.3) + 0.1 * np.sin(6 * np.pi * FREQ * time) + 1.5
    periods = 100
    assert fundamental(time, wave, FREQ, 0, periods / FREQ) == pytest.approx(0.37, rel=1e-3)


def test_oscillation_takes_the_difference_not_the_sum():
    time = uneven_time()
    record = Record(time, differential(time, 0.5, common=0.05), STOP)
    result = oscillation(record, "v(outp)", "v(outn)", 0.6e-9, STOP)
    assert result.freq == pytest.approx(FREQ, rel=1e-5)
    assert result.amplitude == pytest.approx(0.5, rel=1e-3)
    assert result.common_ratio == pytest.approx(0.1, rel=1e-2)
    swapped = oscillation(record, "v(outn)", "v(outp)", 0.6e-9, STOP)
    assert swapped.amplitude == pytest.approx(0.5, rel=1e-3)


def test_a_silent_tank_fails():
    # band-limited noise around the tank frequency crosses zero near 123 GHz but is tiny
    time = np.linspace(0, STOP, 40001)
    generator = np.random.default_rng(3)
    white = generator.normal(0, 1e-3, time.size)
    spectrum = np.fft.rfft(white)
    bins = np.fft.rfftfreq(time.size, time[1] - time[0])
    spectrum[np.abs(bins - FREQ) > 5e9] = 0
    noise = np.fft.irfft(spectrum, time.size)
    record = Record(time, {"v(outp)": 2.9 + noise / 2, "v(outn)": 2.9 - noise / 2}, STOP)
    with pytest.raises(MeasurementError):
        oscillation(record, "v(outp)", "v(outn)", 0.6e-9, STOP)


@pytest.mark.parametrize("rate", [3e8, -3e8])
def test_growing_and_decaying_records_fail(rate):
    time = uneven_time()
    waves = differential(time, 1.0)
    scale = np.exp(rate * time)
    waves = {name: 2.9 + (values - 2.9) * scale for name, values in waves.items()}
    record = Record(time, waves, STOP)
    with pytest.raises(MeasurementError, match="envelope"):
        oscillation(record, "v(outp)", "v(outn)", 0.6e-9, STOP)


def test_a_settled_record_passes_the_envelope_test():
    time = uneven_time()
    record = Record(time, differential(time, 0.4), STOP)
    assert oscillation(record, "v(outp)", "v(outn)", 0.6e-9, STOP).envelope_change < 1e-3


def test_envelope_of_a_known_sine():
    time = np.linspace(0, 0.2e-9, 20001)
    centres, amplitudes = envelope(time, 0.25 * np.sin(2 * np.pi * FREQ * time), 1 / FREQ)
    assert np.allclose(amplitudes, 0.25, rtol=1e-3)
    assert np.all(np.diff(centres) > 0)


def test_settling_time_of_a_known_rise():
    start, tau = 0.3e-9, 0.4e-9
    time = np.linspace(0, 6e-9, 600001)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    wave = 0.5 * rise * np.sin(2 * np.pi * FREQ * time)
    delay, final, freq = settling_time(time, wave, start, 5e-9, 6e-9)
    assert delay == pytest.approx(tau * np.log(10), rel=0.02)
    assert final == pytest.approx(0.5, rel=1e-3)
    assert freq == pytest.approx(FREQ, rel=1e-4)


def test_settling_of_a_silent_record_fails():
    time = np.linspace(0, 6e-9, 600001)
    wave = 1e-4 * np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(MeasurementError, match="no oscillation"):
        settling_time(time, wave, 0.3e-9, 5e-9, 6e-9)


def chirped(time, start_freq, slope, amplitude=0.4):
    """OUTP and OUTN of a differential sine whose frequency moves linearly in time."""
    phase = 2 * np.pi * (start_freq * time + 0.5 * slope * time ** 2)
    return {"v(outp)": 2.9 + 0.5 * amplitude * np.sin(phase), "v(outn)": 2.9 - 0.5 * amplitude * np.sin(phase)}


@pytest.mark.parametrize("slope", [40e6 / 0.5e-9, -40e6 / 0.5e-9])
def test_settled_oscillation_fails_while_the_frequency_moves(slope):
    # 40 MHz between window centres, up or down, against a 10 MHz limit
    time = uneven_time(stop=2.4e-9)
    record = Record(time, chirped(time, FREQ, slope), 2.4e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_oscillation(record, "v(outp)", "v(outn)", 2.4e-9, 0.5e-9, 10e6)


@pytest.mark.parametrize("slope", [4e6 / 0.5e-9, -4e6 / 0.5e-9])
def test_settled_oscillation_reads_the_late_window_and_its_drift(slope):
    time = uneven_time(stop=2.4e-9)
    record = Record(time, chirped(time, FREQ, slope), 2.4e-9)
    late, drift = settled_oscillation(record, "v(outp)", "v(outn)", 2.4e-9, 0.5e-9, 10e6)
    assert late.freq == pytest.approx(FREQ + slope * 2.15e-9, abs=0.5e6)
    assert drift == pytest.approx(slope * 0.5e-9, abs=0.5e6)


def test_settled_oscillation_needs_both_windows_inside_the_record():
    time = uneven_time(stop=0.8e-9)
    record = Record(time, differential(time, 0.4), 0.8e-9)
    with pytest.raises(MeasurementError, match="not inside the record"):
        settled_oscillation(record, "v(outp)", "v(outn)", 0.8e-9, 0.5e-9, 10e6)


def trapezoidal_record(freq, step, stop=STOP):
    """OUTP and OUTN as the trapezoidal rule advances an ideal tank of freq at a fixed step."""
    time = np.arange(0, stop + step / 2, step)
    advance = 2 * np.arctan(np.pi * freq * step) / step
    signal = 0.25 * np.sin(advance * time)
    return Record(time, {"v(outp)": 2.9 + signal, "v(outn)": 2.9 - signal}, time[-1])


@pytest.mark.parametrize("step", [0.05e-12, 0.1e-12, 0.2e-12])
def test_trapezoidal_correction_recovers_the_tank(step):
    record = trapezoidal_record(FREQ, step)
    read = oscillation(record, "v(outp)", "v(outn)", 0.6e-9, record.time[-1]).freq
    assert read < FREQ * (1 - (2 * np.pi * FREQ * step) ** 2 / 13)
    assert trapezoidal_frequency(record, 0.6e-9, record.time[-1], read, step) == pytest.approx(FREQ, rel=1e-6)


def test_trapezoidal_correction_needs_fixed_steps():
    time = uneven_time()
    record = Record(time, differential(time, 0.5), STOP)
    with pytest.raises(MeasurementError, match="trapezoidal"):
        trapezoidal_frequency(record, 0.6e-9, STOP, FREQ, 0.05e-12)
