#!/usr/bin/env python3
"""Start-up from enable."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import EDGE, board, tank_noise  # noqa: E402
from vcomeas.record import MeasurementError, read_wrdata  # noqa: E402
from vcomeas.spice import Session  # noqa: E402
from vcomeas.waveform import fundamental, settling_time, window  # noqa: E402

ENABLE_AT = 0.2e-9
STOP = 20e-9
FINAL_FROM = 18e-9
# Amplitude-only run, so a 0.2 ps maximum step is enough.
MAX_STEP = "0.2p"
SEED = 3307


def main(arguments):
    session = Session()
    stop = float(arguments[0]) if arguments else STOP
    final_from = stop - (STOP - FINAL_FROM)
    density = oscillator.tank_noise_density(session)
    print(f"tank noise current: {density:.3g} A/rtHz", flush=True)

    # enable from the EN-low operating point, noise in the first 50 ps after the edge
    noise = tank_noise(density, SEED + session.seed, start=ENABLE_AT)
    body = "\n".join([
        board(session, tune=0.9, code=3, enable_at=ENABLE_AT),
        noise,
        oscillator.transient_control("startup.dat", stop, ["v(outp)", "v(outn)"], max_step=MAX_STEP),
    ])
    session.run("startup", body)
    record = read_wrdata(session.folder / "startup.dat", stop)
    difference = record.difference("v(outp)", "v(outn)")
    delay, final, freq = settling_time(record.time, difference, ENABLE_AT + EDGE / 2, final_from, stop)
    common_time, common = window(record.time, record.common("v(outp)", "v(outn)"), final_from, stop)
    common_amplitude = fundamental(common_time, common, freq, common_time[0], common_time[-1])
    print(f"final amplitude {final:.4f} V at {freq / 1e9:.3f} GHz", flush=True)

    print(f"t90_ns = {delay * 1e9:.4f}")
    print(f"cm_ratio = {common_amplitude / final:.4f}")
    print(f"runs = {session.runs}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
