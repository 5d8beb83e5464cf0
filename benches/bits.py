#!/usr/bin/env python3
"""Frequency step of each band bit."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.record import MeasurementError  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402

SEED = 1709


def main():
    session = Session()
    density = oscillator.tank_noise_density(session)

    # step of each bit from code 0, all read in the same early window
    base = oscillator.run(session, "bit_code0", density, SEED, tune=0.9, code=0).short
    print(f"code 0 at 0.9 V: {base.freq / 1e9:.4f} GHz", flush=True)
    steps = {}
    for bit in range(3):
        try:
            result = oscillator.run(session, f"bit_code{1 << bit}", density, SEED, tune=0.9, code=1 << bit).short
        except MeasurementError as error:
            print(f"bit {bit} not measured: {error}", flush=True)
            continue
        steps[bit] = (base.freq - result.freq) / 1e9
        print(f"bit {bit}: {steps[bit]:.3f} GHz below code 0 at 0.9 V", flush=True)
    if not steps:
        raise MeasurementError("no bit could be measured")

    for bit, step in steps.items():
        print(f"bit{bit}_step_ghz = {step:.4f}")
    session.report()


if __name__ == "__main__":
    bench("bits", main)
