"""Reading and checking simulation records."""
from pathlib import Path

import numpy as np
import pytest

from vcomeas.record import MeasurementError, Record, check_log, parse_time, read_operating_point, read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "records"


def test_a_complete_record_reads():
    record = read_wrdata(CASES / "complete.dat", 4e-12)
    assert record.time[-1] == pytest.approx(4e-12)
    assert record["V(OUTP)"][1] == pytest.approx(2.95)
    assert record.difference("v(outp)", "v(outn)")[1] == pytest.approx(0.1)


def test_a_truncated_record_fails():
    # the run stopped at 0.99 of its requested stop time
    with pytest.raises(MeasurementError, match="before its requested stop"):
        read_wrdata(CASES / "truncated.dat", 4e-12)


def test_an_empty_record_fails():
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(CASES / "empty.dat", 4e-12)


def test_a_record_with_nan_fails():
    with pytest.raises(MeasurementError, match="NaN"):
        read_wrdata(CASES / "nan.dat", 4e-12)


def test_a_garbled_record_fails():
    with pytest.raises(MeasurementError, match="not numbers"):
        read_wrdata(CASES / "garbled.dat", 4e-12)


def test_a_missing_record_fails():
    with pytest.raises(MeasurementError, match="no record"):
        read_wrdata(CASES / "absent.dat", 4e-12)


def test_a_missing_vector_fails():
    record = read_wrdata(CASES / "complete.dat", 4e-12)
    with pytest.raises(MeasurementError, match="no vector"):
        record["v(test)"]


def test_time_that_does_not_rise_fails():
    with pytest.raises(MeasurementError, match="does not rise"):
        Record(np.array([0.0, 2e-12, 1e-12, 4e-12]), {"v(a)": np.zeros(4)}, 4e-12)


def test_an_aborted_log_fails():
    with pytest.raises(MeasurementError, match="abort"):
        check_log(CASES / "aborted.log")


def test_a_clean_log_passes():
    assert "Simulation executed" in check_log(CASES / "clean.log")


def test_a_missing_log_fails():
    with pytest.raises(MeasurementError, match="no simulation log"):
        check_log(CASES / "absent.log")


def test_operating_point():
    values = read_operating_point(CASES / "operating.dat")
    assert values == {"v(a)": pytest.approx(0.5), "v(b)": pytest.approx(1.0)}


def test_times():
    assert parse_time("2.5n") == pytest.approx(2.5e-9)
    assert parse_time("20ns") == pytest.approx(20e-9)
    assert parse_time("3e-9") == pytest.approx(3e-9)
    with pytest.raises(MeasurementError):
        parse_time("soon")
