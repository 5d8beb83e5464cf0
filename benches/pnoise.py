#!/usr/bin/env python3
"""Phase noise estimate from .noise and the tank's susceptance slope."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board, tank_noise  # noqa: E402
from vcomeas.record import MeasurementError, read_wrdata  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402
from vcomeas.waveform import oscillation  # noqa: E402

OFFSET = 1e6
SPAN = 1e9
SEED = 7703

# This is an estimate, not a periodic noise analysis, which ngspice lacks. The noise current
# across the tank comes from .noise at the operating point, the tank capacitance from the slope
# of its susceptance, and L = i^2 / (4 C^2 w^2 V^2) is Leeson's formula written with them.


def admittance(session, name, freq, enable_at):
    """Differential admittance across the tank at freq - SPAN, freq and freq + SPAN."""
    body = "\n".join([
        board(session, enable_at=enable_at),
        "Iprobe xdut.basen xdut.basep dc 0 ac 1",
        ".control",
        "op",
        f"ac lin 3 {freq - SPAN:.6g} {freq + SPAN:.6g}",
        "let admittance = 1 / (v(xdut.basep) - v(xdut.basen))",
        "let conductance = real(admittance)",
        "let susceptance = imag(admittance)",
        "let g0 = conductance[0]", "let g1 = conductance[1]", "let g2 = conductance[2]",
        "let b0 = susceptance[0]", "let b1 = susceptance[1]", "let b2 = susceptance[2]",
        "echo \"tank_g $&g0 $&g1 $&g2\"",
        "echo \"tank_b $&b0 $&b1 $&b2\"",
        ".endc",
    ])
    log = session.run(name, body)
    rows = {}
    for key in ("tank_g", "tank_b"):
        found = re.findall(rf"^{key} (\S+) (\S+) (\S+)", log, re.M)
        if len(found) != 1:
            raise MeasurementError(f"{name}: {key} was printed {len(found)} times")
        rows[key] = [float(value) for value in found[0]]
    return rows["tank_g"], rows["tank_b"]


def main():
    session = Session()
    density = oscillator.tank_noise_density(session)

    # oscillation amplitude across the tank
    stop = oscillator.STOP
    body = "\n".join([board(session), tank_noise(density, SEED),
                      oscillator.transient_control("pnoise.dat", stop, ["v(xdut.basep)", "v(xdut.basen)"])])
    session.run("pnoise", body)
    record = read_wrdata(session.folder / "pnoise.dat", stop)
    tank = oscillation(record, "v(xdut.basep)", "v(xdut.basen)", stop - oscillator.WINDOW, stop)

    # susceptance slope enabled, loss with the tails at a trickle
    _, enabled = admittance(session, "slope", tank.freq, 0.0)
    loss, _ = admittance(session, "loss", tank.freq, None)
    capacitance = (enabled[2] - enabled[0]) / (2 * 2 * math.pi * 2 * SPAN)
    if capacitance <= 0:
        raise MeasurementError(f"the tank susceptance falls with frequency ({capacitance:.3g} F)")
    quality = 2 * math.pi * tank.freq * capacitance / loss[1]
    noise = density ** 2 / (4 * capacitance ** 2 * (2 * math.pi * OFFSET) ** 2 * tank.amplitude ** 2)
    print(f"tank: {tank.freq / 1e9:.3f} GHz, {tank.amplitude:.3f} V, C {capacitance * 1e15:.2f} fF, "
          f"Q {quality:.2f}, noise {density:.3g} A/rtHz (estimate)", flush=True)

    print(f"tank_q = {quality:.3f}")
    print(f"pn_1mhz_dbc = {10 * math.log10(noise):.2f}")
    session.report()


if __name__ == "__main__":
    bench("pnoise", main)
