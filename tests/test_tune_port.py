"""Corner frequency of the TUNE response and the board's AC source."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from vcomeas.record import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("tune_port", ROOT / "scripts" / "tune_port.py")
tune_port = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tune_port)


def test_first_order_low_pass_gives_its_pole():
    print("reading the corner of 0.45 / (1 + j f / 10 kHz) on 40 points a decade")
    freq = np.logspace(0, 9, 361)
    gain = np.abs(0.45 / (1 + 1j * freq / 10e3))
    assert tune_port.corner_frequency(freq, gain) == pytest.approx(10e3, rel=0.01)


def test_flat_response_fails():
    print("a response that never falls must not give a corner")
    freq = np.logspace(0, 9, 10)
    with pytest.raises(MeasurementError, match="does not fall"):
        tune_port.corner_frequency(freq, np.ones(10))


def test_board_gets_one_ac_source():
    print("the TUNE source gains an AC term and keeps its level")
    text = "Vsupply vcc 0 3.3\nVtune tune_src 0 0.9\nRtune tune_src tune 1k"
    assert "Vtune tune_src 0 dc 0.9 ac 1" in tune_port.with_ac(text)


def test_board_without_tune_source_fails():
    print("a board with no TUNE source must fail")
    with pytest.raises(MeasurementError, match="no single TUNE source"):
        tune_port.with_ac("Vsupply vcc 0 3.3")
