#!/usr/bin/env python3
"""Band edges of the chosen code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tune import BAND_HIGH, BAND_LOW, SEED  # noqa: E402
from vcomeas import oscillator  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402

# At ff and 0 C the core's rail still moves the TUNE 1.6 V end by 10.9 MHz between the windows
# ending at 2.4 and 2.9 ns, and by 6.4 MHz between those ending at 2.9 and 3.4 ns, so an end that
# has not settled at 2.4 ns runs again to 3.4 ns.
FINAL_STOP = 3.4e-9


def main():
    session = Session()
    print(f"band edges at {session.corner}, {session.temp:g} C, {session.vdd:g} V", flush=True)
    density = oscillator.tank_noise_density(session)
    code, _ = oscillator.pick_code(session, density, SEED)
    print(f"chosen code: {code}", flush=True)

    # settle both ends of the chosen code
    ends = oscillator.band_ends(session, density, SEED, code, final=FINAL_STOP)
    for tune, result in ends.items():
        print(f"code {code}, tune {tune:.2f} V: {result.final.freq / 1e9:.4f} GHz, "
              f"{result.final.power_dbm:.2f} dBm", flush=True)
    low, high = ends[oscillator.TUNE_ENDS[0]].final.freq, ends[oscillator.TUNE_ENDS[-1]].final.freq
    print(f"code = {code}")
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"margin_low_ghz = {(BAND_LOW - low) / 1e9:.4f}")
    print(f"margin_high_ghz = {(high - BAND_HIGH) / 1e9:.4f}")
    session.report()


if __name__ == "__main__":
    bench("band_edges", main)
