#!/usr/bin/env python3
"""Start-up from enable."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402
from vcomeas.startup import enable_settling  # noqa: E402

SEED = 3307


def main():
    session = Session()
    density = oscillator.tank_noise_density(session)
    print(f"tank noise current: {density:.3g} A/rtHz", flush=True)
    delay, final, common = enable_settling(session, "startup", density, SEED + session.seed)
    print(f"final amplitude {final:.4f} V", flush=True)

    print(f"t90_ns = {delay * 1e9:.4f}")
    print(f"cm_ratio = {common:.4f}")
    session.report()


if __name__ == "__main__":
    bench("startup", main)
