"""Corner frequency of the TUNE response and the board's AC source."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from vcomeas.record import MeasurementError
from vcomeas.tuneport import corner_frequency

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tune_port", ROOT / "scripts" / "tune_port.py")
tune_port = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tune_port)


@pytest.mark.parametrize("pole", [10e3, 30e6])
def test_first_order_low_pass_gives_its_pole(pole):
    print(f"reading the corner of 0.45 / (1 + j f / {pole:g}) on 40 points a decade")
    freq = np.logspace(3, 10, 281)
    gain = np.abs(0.45 / (1 + 1j * freq / pole))
    assert corner_frequency(freq, gain) == pytest.approx(pole, rel=0.01)


def test_doublet_below_the_pole_is_not_the_corner():
    print("a 1% step at 16 kHz must not read as the corner of a 30 MHz pole")
    freq = np.logspace(3, 10, 281)
    gain = np.abs(0.45 * (1 + 1j * freq / 16.16e3) / (1 + 1j * freq / 16e3) / (1 + 1j * freq / 30e6))
    assert corner_frequency(freq, gain) == pytest.approx(30e6, rel=0.02)


def test_flat_response_fails():
    print("a response that never falls must not give a corner")
    freq = np.logspace(0, 9, 10)
    with pytest.raises(MeasurementError, match="does not fall"):
        corner_frequency(freq, np.ones(10))


@pytest.mark.parametrize("freq, gain", [
    ([1e3, 1e4, 1e5], [0.45, np.nan, 0.1]),
    ([1e3, 1e4], [0.45, 0.1, 0.05]),
    ([1e4, 1e3, 1e5], [0.45, 0.3, 0.1]),
])
def test_garbled_response_fails(freq, gain):
    print(f"a garbled response {freq}, {gain} must fail")
    with pytest.raises(MeasurementError):
        corner_frequency(np.array(freq), np.array(gain))


def test_board_gets_one_ac_source():
    print("the TUNE source gains an AC term and keeps its level")
    text = "Vsupply vcc 0 3.3\nVtune tune_src 0 0.9\nRtune tune_src tune 1k"
    assert "Vtune tune_src 0 dc 0.9 ac 1" in tune_port.with_ac(text)


def test_board_without_tune_source_fails():
    print("a board with no TUNE source must fail")
    with pytest.raises(MeasurementError, match="no single TUNE source"):
        tune_port.with_ac("Vsupply vcc 0 3.3")
