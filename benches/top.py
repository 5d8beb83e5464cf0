#!/usr/bin/env python3
"""Whole circuit at mid-tune, read by the tester's procedure."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board, tank_noise  # noqa: E402
from vcomeas.curve import read_curve, read_power  # noqa: E402
from vcomeas.record import read_wrdata  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402
from vcomeas.waveform import oscillation, window  # noqa: E402

SEED = 5501
ENABLE_AT = 3e-9
STOP = 8e-9
READ = 0.5e-9
# Amplitude-only run, so a 0.2 ps maximum step is enough.
MAX_STEP = "0.2p"


def mean(time, values, start, stop):
    inside_time, inside = window(time, values, start, stop)
    return float(np.trapezoid(inside, inside_time) / (inside_time[-1] - inside_time[0]))


def main():
    session = Session()
    curve = read_curve()
    density = oscillator.tank_noise_density(session)

    # find the code, then the settled frequency at mid-tune
    code, _ = oscillator.pick_code(session, density, SEED)
    middle = oscillator.run(session, "middle", density, SEED, tune=0.9, code=code, settle=True,
                            stop=oscillator.MID_TUNE_STOP).settled
    print(f"chosen code: {code}, {middle.freq / 1e9:.4f} GHz, {middle.power_dbm:.2f} dBm", flush=True)

    # tester: TSEL_DET high, read TEST with EN low, then with EN high
    body = "\n".join([
        board(session, tune=0.9, code=code, enable_at=ENABLE_AT, select="det"),
        tank_noise(density, SEED, start=ENABLE_AT),
        oscillator.transient_control("readout.dat", STOP, ["v(outp)", "v(outn)", "v(test)"], max_step=MAX_STEP),
    ])
    session.run("readout", body)
    record = read_wrdata(session.folder / "readout.dat", STOP)
    test_low = mean(record.time, record["v(test)"], ENABLE_AT - READ, ENABLE_AT)
    test_high = mean(record.time, record["v(test)"], STOP - READ, STOP)
    true = oscillation(record, "v(outp)", "v(outn)", STOP - READ, STOP)
    read = read_power(test_high - test_low, curve)
    print(f"TEST {test_low:.5f} V with EN low, {test_high:.5f} V with EN high", flush=True)
    print(f"read {read:.3f} dBm, true {true.power_dbm:.3f} dBm", flush=True)

    print(f"code = {code}")
    print(f"f_mid_ghz = {middle.freq / 1e9:.4f}")
    print(f"pout_dbm = {middle.power_dbm:.3f}")
    print(f"read_err_db = {abs(read - true.power_dbm):.3f}")
    session.report()


if __name__ == "__main__":
    bench("top", main)
