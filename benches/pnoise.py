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

TUNE_STEP = 0.05

# This is an estimate, not a periodic noise analysis, which ngspice lacks. The noise current
# across the tank comes from .noise at the operating point, the tank capacitance from the slope
# of its susceptance, and L = i^2 / (4 C^2 w^2 V^2) is Leeson's formula written with them.
# The varactor gates add their baseband noise as frequency modulation, L = (K v)^2 / (2 f^2),
# with K the tank's frequency change per volt on the gates.


def gate_noise(session):
    """Noise density on a varactor gate at OFFSET, and the gate's DC level, at the enabled operating point."""
    body = "\n".join([
        board(session),
        "Iprobe xdut.gatep 0 dc 0 ac 1",
        ".control",
        "op",
        "let gate = v(xdut.gatep)",
        "echo \"gate_level $&gate\"",
        f"noise v(xdut.gatep) Iprobe lin 1 {OFFSET:g} {OFFSET:g}",
        "setplot noise1",
        "let density = onoise_spectrum",
        "echo \"gate_noise $&density\"",
        ".endc",
    ])
    log = session.run("gate_noise", body)
    return oscillator.echoed(log, "gate_noise"), oscillator.echoed(log, "gate_level")


def gate_level(session, name, tune):
    body = "\n".join([board(session, tune=tune), ".control", "op", "let gate = v(xdut.gatep)",
                      "echo \"gate_level $&gate\"", ".endc"])
    return oscillator.echoed(session.run(name, body), "gate_level")


def admittance(session, name, freq, enable_at, tune=0.9):
    """Differential admittance across the tank at freq - SPAN, freq and freq + SPAN."""
    body = "\n".join([
        board(session, enable_at=enable_at, tune=tune),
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

    # gate sensitivity from the susceptance moved by a TUNE step, at the oscillation frequency
    slope = (enabled[2] - enabled[0]) / (2 * SPAN)
    _, lower = admittance(session, "tune_low", tank.freq, 0.0, tune=0.9 - TUNE_STEP)
    _, upper = admittance(session, "tune_high", tank.freq, 0.0, tune=0.9 + TUNE_STEP)
    gate_step = gate_level(session, "gate_high", 0.9 + TUNE_STEP) - gate_level(session, "gate_low", 0.9 - TUNE_STEP)
    sensitivity = -(upper[1] - lower[1]) / slope / gate_step
    gate_density, _ = gate_noise(session)
    modulation = (sensitivity * gate_density) ** 2 / (2 * OFFSET ** 2)
    print(f"varactor gates: {gate_density * 1e9:.2f} nV/rtHz at {OFFSET / 1e6:g} MHz, "
          f"{sensitivity / 1e9:.2f} GHz/V (estimate)", flush=True)
    print("left out: baseband noise of the bias taps, the collector rails and the tail current, "
          "whose frequency sensitivities are not computed", flush=True)

    print(f"tank_q = {quality:.3f}")
    print(f"gate_noise_nv = {gate_density * 1e9:.3f}")
    print(f"gate_ghz_per_v = {sensitivity / 1e9:.3f}")
    print(f"pn_tank_dbc = {10 * math.log10(noise):.2f}")
    print(f"pn_gate_dbc = {10 * math.log10(modulation):.2f}")
    print(f"pn_1mhz_dbc = {10 * math.log10(noise + modulation):.2f}")
    session.report()


if __name__ == "__main__":
    bench("pnoise", main)
