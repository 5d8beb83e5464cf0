#!/usr/bin/env python3
"""Whole circuit at mid-tune, read by the tester's procedure."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board, tank_noise  # noqa: E402
from vcomeas.curve import read_curve, read_power  # noqa: E402
from vcomeas.record import MeasurementError, read_wrdata  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402
from vcomeas.waveform import oscillation, window  # noqa: E402

SEED = 5501
# A tester reads each level long after setting EN. After an EN edge the shared reference in
# ibias settles over tens of nanoseconds and moves idet by up to 3% meanwhile, so each level
# comes from its own run that starts from the operating point in that state.
# Each stop sits 0.05 ps off the 0.2 ps grid. Where fixed steps land on the stop time, rounding
# can leave a last step of about 1e-22 s, on which the reference HBT of ibias fails with
# 'timestep too small' at ss_cold (ngspice 45).
LOW_STOP = 1.00005e-9
HIGH_STOP = 8.00005e-9
READ = 0.5e-9
# Largest change of the reading over its last window, as a fraction of the reading
SETTLE_FRACTION = 0.02
# Amplitude-only run, so a 0.2 ps maximum step is enough.
MAX_STEP = "0.2p"


def mean(time, values, start, stop):
    inside_time, inside = window(time, values, start, stop)
    return float(np.trapezoid(inside, inside_time) / (inside_time[-1] - inside_time[0]))


def readout(session, name, code, density, stop):
    """Mean TEST over the last window and the one before it, from the operating point with EN
    low (density None) or enabled and seeded by tank noise, with the output power when enabled."""
    enabled = density is not None
    lines = [board(session, tune=0.9, code=code, enable_at=0.0 if enabled else None, select="det")]
    if enabled:
        lines.append(tank_noise(density, SEED))
    vectors = ["v(outp)", "v(outn)", "v(test)"] if enabled else ["v(test)"]
    lines.append(oscillator.transient_control(f"{name}.dat", stop, vectors, max_step=MAX_STEP))
    session.run(name, "\n".join(lines))
    record = read_wrdata(session.folder / f"{name}.dat", stop)
    result = {"test": mean(record.time, record["v(test)"], stop - READ, stop),
              "earlier": mean(record.time, record["v(test)"], stop - 2 * READ, stop - READ)}
    if enabled:
        result["true"] = oscillation(record, "v(outp)", "v(outn)", stop - READ, stop)
    return result


def main():
    session = Session()
    curve = read_curve()
    density = oscillator.tank_noise_density(session)

    # find the code, then the settled frequency at mid-tune
    code, _ = oscillator.pick_code(session, density, SEED)
    middle = oscillator.run(session, "middle", density, SEED, tune=0.9, code=code, settle=True).settled
    print(f"chosen code: {code}, {middle.freq / 1e9:.4f} GHz, {middle.power_dbm:.2f} dBm", flush=True)

    # tester: TSEL_DET high, read TEST with EN low, then with EN high
    low = readout(session, "readout_low", code, None, LOW_STOP)
    high = readout(session, "readout_high", code, density, HIGH_STOP)
    delta = high["test"] - low["test"]
    drift = delta - (high["earlier"] - low["earlier"])
    print(f"TEST {low['test']:.5f} V with EN low, {high['test']:.5f} V with EN high, "
          f"{drift * 1e3:+.3f} mV over the last window", flush=True)
    if abs(drift) > SETTLE_FRACTION * abs(delta):
        raise MeasurementError(f"the reading moved by {drift * 1e3:.3f} mV over its last window, more than "
                               f"{100 * SETTLE_FRACTION:g}% of {delta * 1e3:.3f} mV: TEST has not settled")
    true = high["true"]
    read = read_power(delta, curve)
    print(f"read {read:.3f} dBm, true {true.power_dbm:.3f} dBm at {true.freq / 1e9:.3f} GHz", flush=True)

    print(f"code = {code}")
    print(f"f_mid_ghz = {middle.freq / 1e9:.4f}")
    print(f"pout_dbm = {middle.power_dbm:.3f}")
    print(f"read_err_db = {abs(read - true.power_dbm):.3f}")
    session.report()


if __name__ == "__main__":
    bench("top", main)
