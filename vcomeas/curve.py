"""The detector's typical curve."""
from pathlib import Path

import numpy as np

from .record import MeasurementError

CURVE = Path(__file__).resolve().parent.parent / "data" / "detector_curve.csv"


def read_curve(path=CURVE):
    """Rising delta_v and p_dbm columns of the committed curve."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"curve {path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[0].replace(" ", "") != "delta_v,p_dbm":
        raise MeasurementError(f"curve {path} lacks its delta_v,p_dbm header")
    try:
        data = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"curve {path} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"curve {path} has too few, short or non-finite rows")
    delta_v, p_dbm = data.T
    if np.any(np.diff(delta_v) <= 0) or np.any(np.diff(p_dbm) <= 0):
        raise MeasurementError(f"curve {path} is not monotonic")
    return delta_v, p_dbm


def read_power(delta, curve):
    """Power in dBm for a TEST difference, inside the curve's range only."""
    delta_v, p_dbm = curve
    if not np.isfinite(delta) or delta < delta_v[0] or delta > delta_v[-1]:
        raise MeasurementError(f"reading {delta * 1e3:.2f} mV lies outside the curve "
                               f"({delta_v[0] * 1e3:.2f} to {delta_v[-1] * 1e3:.2f} mV)")
    return float(np.interp(delta, delta_v, p_dbm))
