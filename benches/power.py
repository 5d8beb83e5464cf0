#!/usr/bin/env python3
"""DC power, enabled and oscillating."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board, tank_noise  # noqa: E402
from vcomeas.record import read_wrdata  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402
from vcomeas.waveform import oscillation, window  # noqa: E402

SEED = 6607


def main():
    session = Session()
    density = oscillator.tank_noise_density(session)
    stop = oscillator.STOP
    control = oscillator.transient_control("power.dat", stop, ["v(outp)", "v(outn)", "i(vsupply)"])
    session.run("power", "\n".join([board(session, tune=0.9, code=3), tank_noise(density, SEED), control]))
    record = read_wrdata(session.folder / "power.dat", stop)

    # average supply current over whole periods of the oscillation
    result = oscillation(record, "v(outp)", "v(outn)", stop - oscillator.WINDOW, stop)
    time, current = window(record.time, -record["i(vsupply)"], stop - oscillator.WINDOW, stop)
    supply = float(np.trapezoid(current, time) / (time[-1] - time[0]))
    print(f"oscillating at {result.freq / 1e9:.3f} GHz, {result.power_dbm:.2f} dBm; supply current {supply * 1e3:.3f} mA",
          flush=True)

    print(f"idc_ma = {supply * 1e3:.3f}")
    print(f"pdc_mw = {supply * session.vdd * 1e3:.3f}")
    session.report()


if __name__ == "__main__":
    bench("power", main)
