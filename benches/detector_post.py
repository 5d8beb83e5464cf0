"""Detector reading error against true output power."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vcomeas.curve import read_curve, read_power  # noqa: E402
from vcomeas.record import MeasurementError  # noqa: E402
from vcomeas.waveform import fundamental, power_dbm  # noqa: E402

CURVE = Path(__file__).resolve().parents[1] / "data" / "detector_curve.csv"
LOW_DBM = -10.0
HIGH_DBM = 3.0
# Largest change of a reading over its last window, as a fraction of the reading. A reading
# that still moves by 2% in 0.5 ns is 0.1 dB or more from its settled value.
SETTLE_FRACTION = 0.02
ABORT_MARKS = (
    "timestep too small",
    "simulation(s) aborted",
    "simulation aborted",
    "doanalyses",
    "transient op",
    "fatal",
)


class DetectorError(Exception):
    pass


def read_manifest(run_dir):
    path = run_dir / "detector_runs.txt"
    if not path.is_file():
        raise DetectorError(f"{path} is missing")
    runs = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise DetectorError(f"{path}: garbled line '{line}'")
        name, stop, window, frequency, setting = fields
        try:
            runs.append({
                "file": run_dir / name,
                "stop": float(stop),
                "window": float(window),
                "frequency": float(frequency),
                "setting": setting,
            })
        except ValueError as error:
            raise DetectorError(f"{path}: garbled line '{line}'") from error
    if not any(run["setting"] == "off" for run in runs):
        raise DetectorError(f"{path} has no source-off run")
    if sum(run["setting"] != "off" for run in runs) < 2:
        raise DetectorError(f"{path} has fewer than two source-on runs")
    return runs


def check_log(run_dir):
    path = run_dir / "run.log"
    if not path.is_file():
        raise DetectorError(f"{path} is missing")
    for line in path.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if lowered.lstrip().startswith("error") or any(mark in lowered for mark in ABORT_MARKS):
            raise DetectorError(f"{path} shows a failed simulation: '{line.strip()}'")


def read_record(run):
    path = run["file"]
    if not path.is_file():
        raise DetectorError(f"{path} is missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise DetectorError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != 3:
        raise DetectorError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise DetectorError(f"{path} holds NaN or infinite values")
    time, vdiff, vtest = data.T
    if np.any(np.diff(time) <= 0):
        raise DetectorError(f"{path} has a time axis that does not rise")
    early = run["stop"] - 2 * run["window"]
    step = run["window"] * 1e-3
    if time[-1] < run["stop"] - step:
        raise DetectorError(f"{path} ends at {time[-1]:.4g} s, before its stop time {run['stop']:.4g} s")
    if time[0] > early + step:
        raise DetectorError(f"{path} starts at {time[0]:.4g} s, after its settling window opens at {early:.4g} s")
    return time, vdiff, vtest


def window_mean(run, time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise DetectorError(f"{run['file']} holds only {np.count_nonzero(inside)} samples between "
                            f"{start:.4g} and {stop:.4g} s")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def measure(run):
    """Fundamental power in dBm, mean TEST voltage over the window and over the window before it."""
    time, vdiff, vtest = read_record(run)
    start = run["stop"] - run["window"]
    inside = (time >= start) & (time <= run["stop"])
    if np.count_nonzero(inside) < 16:
        raise DetectorError(f"{run['file']} holds only {np.count_nonzero(inside)} samples in its window")

    # Project onto the fundamental over whole periods
    amplitude = fundamental(time[inside], vdiff[inside], run["frequency"], time[inside][0], time[inside][-1])
    test = window_mean(run, time, vtest, start, run["stop"])
    earlier = window_mean(run, time, vtest, start - run["window"], start)
    return power_dbm(amplitude), test, earlier


def collect(run_dir):
    """Source-on points as (setting, true dBm, delta V, change of delta V over the last window)
    and the source-off TEST voltage."""
    check_log(run_dir)
    runs = read_manifest(run_dir)
    off = [measure(run) for run in runs if run["setting"] == "off"]
    _, test_off, earlier_off = off[0]
    points = []
    for run in runs:
        if run["setting"] == "off":
            continue
        power, test_on, earlier_on = measure(run)
        delta = test_on - test_off
        drift = delta - (earlier_on - earlier_off)
        points.append((run["setting"], power, delta, drift))
    return points, test_off


def check_settled(points):
    """Fail when a reading still moves by more than SETTLE_FRACTION over its last window."""
    for setting, _, delta, drift in points:
        if abs(drift) > SETTLE_FRACTION * abs(delta):
            raise DetectorError(f"the reading at {setting} dBm moved by {drift * 1e3:.3f} mV over its last window, "
                                f"more than {100 * SETTLE_FRACTION:g}% of {delta * 1e3:.3f} mV: TEST has not settled")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--curve", default=str(CURVE), help="typical curve")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise DetectorError("no run folder: set SIGNOFF_DIR or pass --dir")
        run_dir = Path(args.dir)
        print(f"detector_post: reading {run_dir}")
        points, test_off = collect(run_dir)
        curve = read_curve(args.curve)
        print(f"detector_post: TEST with the source off {test_off:.5f} V")

        # Check the true powers span the judged range
        powers = np.array([power for _, power, _, _ in points])
        if powers.min() > LOW_DBM + 1 or powers.max() < HIGH_DBM - 1:
            raise DetectorError(
                f"true powers {powers.min():.2f} to {powers.max():.2f} dBm do not span "
                f"{LOW_DBM:g} to {HIGH_DBM:g} dBm")

        # Map each reading through the curve
        worst = 0.0
        print("detector_post: setting_dbm true_dbm delta_mv drift_mv read_dbm error_db")
        for setting, power, delta, drift in points:
            read = read_power(delta, curve)
            error = read - power
            worst = max(worst, abs(error))
            print(f"detector_post: {setting:>6} {power:8.3f} {delta * 1e3:9.3f} {drift * 1e3:+8.3f} {read:8.3f} "
                  f"{error:+7.3f}")

        # Check that every reading has settled
        check_settled(points)

        # Report the output power the detector takes from a matched source
        load = max(float(setting) - power for setting, power, _, _ in points)
        print(f"detector_post: largest drop below the source setting {load:.3f} dB")
    except (DetectorError, MeasurementError) as error:
        print(f"detector_post: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"err_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
