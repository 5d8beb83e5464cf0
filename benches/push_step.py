#!/usr/bin/env python3
"""Frequency deviation after a fast supply step at mid-tune."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board, tank_noise  # noqa: E402
from vcomeas.pushstep import deviation  # noqa: E402
from vcomeas.record import parse_time, read_wrdata  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402

STEP_V = 0.01
EDGE = 10e-12
STEP_AT = 2.0e-9
AFTER = 20e-9
WINDOW = 0.5e-9
LATE = 5e-9
# The two runs share every breakpoint and the integrator's error, so their difference reads the
# step alone. That holds only on one grid, so TRTOL keeps the solver from shortening steps on its
# own: at ss_cold it had cut them to about 0.37 ps on average, differently in each twin, and the
# difference of the two integration errors read as up to 30 MHz.
MAX_STEP = "0.5p"
TRTOL = 1000
# the code search of the push bench, at its middle supply and seed
# The search runs at 0.2 ps, which reads about 11 MHz under 0.1 ps after the trapezoidal
# correction, against code steps of 0.45 to 0.9 GHz, and halves its cost.
SEARCH_VCC = 3.3
SEARCH_STEP = "0.2p"
SEED = 2203


def twin(session, name, code, density, seed, high, max_step):
    """One run at TUNE 0.9 V with the supply stepping to high, recorded from a window before the step."""
    data = f"{name}.dat"
    supply = [(0, session.vdd), (STEP_AT, session.vdd), (STEP_AT + EDGE, high)]
    stop = STEP_AT + AFTER
    begin = STEP_AT - 2 * WINDOW
    body = "\n".join([
        board(session, tune=0.9, code=code, waves={"vcc": supply}),
        tank_noise(density, seed),
        f".option method=trap trtol={TRTOL}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save outp outn",
        f"tran {max_step} {stop:.6g} {begin:.6g} {max_step}",
        f"wrdata {data} v(outp) v(outn)",
        ".endc",
    ])
    session.run(name, body)
    record = read_wrdata(session.folder / data, stop)
    (session.folder / data).unlink()
    return record


def twin_pair(session, code, density, seed, max_step=MAX_STEP):
    """The run with the step and its twin without."""
    stepped = twin(session, "stepped", code, density, seed, session.vdd + STEP_V, max_step)
    steady = twin(session, "steady", code, density, seed, session.vdd, max_step)
    return stepped, steady


def peak(stepped, steady, max_step=MAX_STEP, window=WINDOW):
    """Deviation of the stepped run from its twin in sliding windows, and its peak."""
    return deviation(stepped.time, stepped.difference("v(outp)", "v(outn)"),
                     steady.time, steady.difference("v(outp)", "v(outn)"),
                     STEP_AT, STEP_AT + AFTER, window, step=parse_time(max_step))


def main():
    session = Session()
    density = oscillator.tank_noise_density(session)

    # find the in-band code as the push bench does
    code, _ = oscillator.pick_code(session, density, SEED, vcc=SEARCH_VCC, max_step=SEARCH_STEP)
    print(f"chosen code: {code}", flush=True)

    # step the supply in one of two runs
    found = peak(*twin_pair(session, code, density, SEED + code))
    print(f"twin runs agree within {found.before_s * 1e15:.3f} fs before the step", flush=True)
    for centre, value in zip(found.centres[::4], found.deviations[::4]):
        print(f"deviation at {(centre - STEP_AT) * 1e9:5.2f} ns after the step: {value / 1e6:+.3f} MHz", flush=True)
    print(f"peak deviation {found.peak_hz / 1e6:+.3f} MHz, {(found.peak_at - STEP_AT) * 1e9:.2f} ns after the "
          f"step, in {WINDOW * 1e9:g} ns windows", flush=True)

    late = found.deviations[found.centres > STEP_AT + AFTER - LATE]
    print(f"spread of the deviation about its mean over the last {LATE * 1e9:g} ns: {np.std(late) / 1e6:.3f} MHz rms",
          flush=True)

    print(f"code = {code}")
    print(f"push_step_spread_mhz = {np.std(late) / 1e6:.3f}")
    print(f"push_step_peak_mhz = {abs(found.peak_hz) / 1e6:.3f}")
    print(f"push_step_mhz_per_v = {abs(found.peak_hz) / STEP_V / 1e6:.1f}")
    session.report()


if __name__ == "__main__":
    bench("push_step", main)
