#!/usr/bin/env python3
"""Tuning curve of the chosen band code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.figures import reversals, tuning_range  # noqa: E402
from vcomeas.record import MeasurementError  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402

BAND_LOW, BAND_HIGH = 121e9, 125e9
# The code search's own run at 0.9 V is the fourth point of the curve.
TUNES = [0.2, 0.48, 0.76, 0.9, 1.25, 1.6]
SEED = 1701


def main():
    session = Session()
    density = oscillator.tank_noise_density(session)
    print(f"tank noise current: {density:.3g} A/rtHz", flush=True)
    code, middle = oscillator.pick_code(session, density, SEED)
    print(f"chosen code: {code}", flush=True)

    # sweep the chosen code
    # The ends give the coverage, so they run until settled. Every point is also read in the
    # same early window, where the curve's steps compare alike.
    ends = oscillator.band_ends(session, density, SEED, code)
    curve = []
    for tune in TUNES:
        if tune == 0.9:
            result = middle
        elif tune in ends:
            result = ends[tune]
        else:
            result = oscillator.run(session, f"tune_{tune:.2f}", density, SEED, tune=tune, code=code)
        curve.append((tune, result))
        print(f"code {code}, tune {tune:.2f} V: {result.final.freq / 1e9:.4f} GHz "
              f"({result.short.freq / 1e9:.4f} GHz early), {result.final.power_dbm:.2f} dBm, "
              f"common/differential {result.final.common_ratio:.3f}", flush=True)
    low, high = curve[0][1].final.freq, curve[-1][1].final.freq
    in_band = [result.final.power_dbm for _, result in curve if BAND_LOW <= result.final.freq <= BAND_HIGH]
    if not in_band:
        print("no tuning point falls inside 121 to 125 GHz; pout is the lowest over the curve", flush=True)
        in_band = [result.final.power_dbm for _, result in curve]

    # reach of all codes
    # A band end that does not oscillate leaves the reach unmeasured: the stretch row then reads
    # as not measured, and the other figures of this corner still stand.
    def band_end(end, tune):
        if end == code:
            return dict(curve)[tune].short
        return oscillator.run(session, f"reach_code{end}", density, SEED, tune=tune, code=end).short

    reach = None
    try:
        top, bottom = band_end(0, TUNES[-1]), band_end(7, TUNES[0])
        reach = tuning_range(bottom.freq, top.freq)
        print(f"reach: {bottom.freq / 1e9:.3f} to {top.freq / 1e9:.3f} GHz (early windows)", flush=True)
    except MeasurementError as error:
        print(f"reach not measured: {error}", flush=True)

    print(f"code = {code}")
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"margin_low_ghz = {(BAND_LOW - low) / 1e9:.4f}")
    print(f"margin_high_ghz = {(high - BAND_HIGH) / 1e9:.4f}")
    print(f"drift_mhz_max = {max(abs(result.drift) for _, result in curve if result.drift is not None) / 1e6:.2f}")
    print(f"reversals = {reversals([result.short.freq for _, result in curve])}")
    print(f"pout_min_dbm = {min(in_band):.3f}")
    print(f"cm_ratio_max = {max(result.final.common_ratio for _, result in curve):.4f}")
    if reach is not None:
        print(f"range_pct = {reach:.3f}")
    session.report()


if __name__ == "__main__":
    bench("tune", main)
