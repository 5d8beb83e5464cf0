#!/usr/bin/env python3
"""TUNE bandwidth from the small-signal record."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vcomeas.loopgain import read_ac  # noqa: E402
from vcomeas.record import MeasurementError  # noqa: E402
from vcomeas.tuneport import corner_frequency  # noqa: E402

RECORD = "tune_ac.dat"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tune_bandwidth_post: no run folder, SIGNOFF_DIR unset", file=sys.stderr)
        sys.exit(1)
    try:
        freq, (common, differential) = read_ac(Path(folder) / RECORD, ["common", "differential"])
        gain = np.abs(common)
        corner = corner_frequency(freq, gain)
        conversion = float(np.max(np.abs(differential) / gain))
    except MeasurementError as error:
        print(f"tune_bandwidth_post: FAILED: {error}", file=sys.stderr)
        sys.exit(1)

    # report the common gate response and its conversion to differential
    print(f"tune_bandwidth_post: common gate gain {gain[0]:.4f} at {freq[0]:g} Hz, "
          f"-3 dB at {corner / 1e6:.2f} MHz, largest differential share {conversion:.2e}")
    print(f"tune_gain = {gain[0]:.4f}")
    print(f"tune_bandwidth_mhz = {corner / 1e6:.3f}")
    print(f"tune_differential_ratio = {conversion:.3e}")


if __name__ == "__main__":
    main()
