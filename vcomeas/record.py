"""Simulation records."""
import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that cannot give a trustworthy figure."""


class NotSettled(MeasurementError):
    """A record whose last two windows still read different frequencies."""


class NoOscillation(MeasurementError):
    """A record whose window holds no steady oscillation: too few periods, too weak, or still growing or decaying."""


ABORT = re.compile(r"timestep too small|simulation\(s\) aborted|interrupted due to error|"
                   r"^\s*error\b|doAnalyses: .*trouble|singular matrix|gmin stepping failed", re.I | re.M)

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def parse_time(text):
    """Read a time such as '3n', '2.5e-9' or '20ns' in seconds."""
    match = re.fullmatch(r"\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*([fpnum]?)s?\s*", str(text), re.I)
    if not match:
        raise MeasurementError(f"cannot read the time {text!r}")
    return float(match[1]) * UNITS[match[2].lower()]


def check_log(path):
    """Fail when a simulation log is missing or shows an abort."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no simulation log at {path}")
    text = path.read_text(errors="replace")
    found = ABORT.search(text)
    if found:
        raise MeasurementError(f"the log {path} shows an abort: {found[0].strip()}")
    return text


class Record:
    """Vectors of one transient run, sampled on a common time axis."""

    def __init__(self, time, vectors, stop):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name.lower(): np.asarray(values, dtype=float) for name, values in vectors.items()}
        self.stop = float(stop)
        self.validate()

    def validate(self):
        if self.time.size < 2:
            raise MeasurementError("the record is empty")
        if not np.all(np.isfinite(self.time)) or any(not np.all(np.isfinite(v)) for v in self.vectors.values()):
            raise MeasurementError("the record holds NaN or infinite values")
        if np.any(np.diff(self.time) <= 0):
            raise MeasurementError("the record's time does not rise")
        if self.time[-1] < self.stop * (1 - 1e-6):
            raise MeasurementError(f"the record ends at {self.time[-1]:.4g} s, before its requested stop "
                                   f"of {self.stop:.4g} s")

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise MeasurementError(f"the record has no vector {name} (it has {', '.join(self.vectors)})")
        return self.vectors[key]

    def difference(self, positive, negative):
        return self[positive] - self[negative]

    def common(self, positive, negative):
        return 0.5 * (self[positive] + self[negative])


def read_table(path, what="record", check_names=None):
    """Header names and rows of numbers of an ngspice wrdata file written with wr_vecnames.

    check_names, where given, is called with the header's names before any row is read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {what} at {path}")
    lines = path.read_text(errors="replace").strip().split("\n")
    if len(lines) < 3:
        raise MeasurementError(f"the {what} {path} is empty")
    names = lines[0].split()
    if check_names:
        check_names(names)
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasurementError(f"the {what} {path} has a line that is not numbers: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasurementError(f"the {what} {path} has rows of unequal length or not {len(names)} values")
    return names, np.array(rows)


def read_wrdata(path, stop):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = read_table(path)
    return Record(data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}, stop)


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{what} is not a finite number")
    return value


def read_operating_point(path):
    """Read one row that ngspice's wrdata wrote after an operating point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no operating point at {path}")
    lines = path.read_text(errors="replace").strip().split("\n")
    if len(lines) != 2:
        raise MeasurementError(f"the operating point {path} has {len(lines) - 1} rows, not one")
    names, values = lines[0].split(), lines[1].split()
    if len(names) != len(values):
        raise MeasurementError(f"the operating point {path} has {len(values)} values for {len(names)} names")
    try:
        numbers = [float(value) for value in values]
    except ValueError as error:
        raise MeasurementError(f"the operating point {path} has a value that is not a number: {error}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise MeasurementError(f"the operating point {path} holds NaN or infinite values")
    return {name.lower(): number for name, number in zip(names[1:], numbers[1:])}
