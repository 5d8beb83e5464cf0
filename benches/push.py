#!/usr/bin/env python3
"""Supply pushing at mid-tune."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.figures import pushing  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402

SUPPLIES = [3.0, 3.3, 3.6]
MIDDLE = 3.3
SEED = 2203


def main():
    session = Session()
    density = oscillator.tank_noise_density(session)

    # find the in-band code at the middle supply
    # A settled search run at 3.3 V is the same deck as the push run there, so it stands in for it.
    code, searched = oscillator.pick_code(session, density, SEED, vcc=MIDDLE, settle=True)
    print(f"chosen code: {code}", flush=True)

    # step the supply, each run settled
    freqs = {}
    for supply in SUPPLIES:
        if supply == MIDDLE and searched.settled is not None:
            result = searched
            print(f"push_{supply:.1f}: taken from the search's settled run of code {code}", flush=True)
        else:
            result = oscillator.run(session, f"push_{supply:.1f}", density, SEED + code, tune=0.9, code=code,
                                    vcc=supply, settle=True)
        freqs[supply] = result.settled.freq
        print(f"VCC {supply:.1f} V: {result.settled.freq / 1e9:.4f} GHz", flush=True)

    print(f"code = {code}")
    print(f"pushing_mhz_per_v = {pushing(freqs) / 1e6:.2f}")
    session.report()


if __name__ == "__main__":
    bench("push", main)
