"""The detector's typical curve."""

import numpy as np
import pytest

from vcomeas.curve import read_curve, read_power
from vcomeas.record import MeasurementError


def write(tmp_path, text):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    return path


def test_reading_between_points(tmp_path):
    curve = read_curve(write(tmp_path, "# generated\ndelta_v,p_dbm\n0.01,-10\n0.02,-6\n0.04,-2\n"))
    assert read_power(0.015, curve) == pytest.approx(-8.0)
    assert read_power(0.03, curve) == pytest.approx(-4.0)


def test_reading_outside_the_curve_fails(tmp_path):
    curve = read_curve(write(tmp_path, "delta_v,p_dbm\n0.01,-10\n0.02,-6\n"))
    for delta in (0.005, 0.03, np.nan):
        with pytest.raises(MeasurementError):
            read_power(delta, curve)


@pytest.mark.parametrize("text", ["", "delta_v,p_dbm\n", "delta_v,p_dbm\n0.02,-6\n0.01,-10\n",
                                  "delta_v,p_dbm\n0.01,x\n0.02,-6\n", "v,p\n0.01,-10\n0.02,-6\n"])
def test_a_bad_curve_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_curve(write(tmp_path, text))


def test_the_committed_curve_reads():
    delta_v, p_dbm = read_curve()
    assert p_dbm[0] <= -10 and p_dbm[-1] >= 3
