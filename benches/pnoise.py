#!/usr/bin/env python3
"""Phase noise estimate from .noise and the tank's susceptance slope."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board, tank_noise  # noqa: E402
from vcomeas.phasenoise import modulation, partial_sensitivities  # noqa: E402
from vcomeas.record import MeasurementError, read_wrdata  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402
from vcomeas.waveform import oscillation  # noqa: E402

OFFSET = 1e6
SPAN = 1e9
SEED = 7703

TUNE_STEP = 0.05
BIAS_SHIFT = 2e-3
FEED_RATIO = 100

# This is an estimate, not a periodic noise analysis, which ngspice lacks. The noise current
# across the tank comes from .noise at the operating point, the tank capacitance from the slope
# of its susceptance, and L = i^2 / (4 C^2 w^2 V^2) is Leeson's formula written with them.
# The varactor gates and the bias nodes add their baseband noise as frequency modulation,
# L = (K v)^2 / (2 f^2), with K the tank's frequency change per volt on the node.

# bias readings, with the node each is probed at
# The tail is read against the bases, because tailc follows bmid and only the difference
# carries the tail current's noise.
READINGS = {
    "gate": ("varactor gate feed", "gatep", "v(xdut.gatep)"),
    "rail": ("collector rail", "rail", "v(xdut.rail)"),
    "tailc": ("core tail to bases", "tailc", "v(xdut.tailc, xdut.bmid)"),
    "bmid": ("base midpoint", "bmid", "v(xdut.bmid)"),
    "well": ("varactor well", "well", "v(xdut.well)"),
    "vsw": ("switch bias", "vsw", "v(xdut.vsw)"),
}


def bias_noise(session, key):
    """Noise density of a reading at OFFSET, its node's DC level and resistance, at the enabled operating point."""
    _, node, reading = READINGS[key]
    body = "\n".join([
        board(session),
        f"Iprobe xdut.{node} 0 dc 0 ac 1",
        ".control",
        "op",
        f"let level = v(xdut.{node})",
        "echo \"bias_level $&level\"",
        "ac lin 1 10 10",
        f"let resistance = mag(v(xdut.{node}))",
        "echo \"bias_resistance $&resistance\"",
        f"noise {reading} Iprobe lin 1 {OFFSET:g} {OFFSET:g}",
        "setplot noise1",
        "let density = onoise_spectrum",
        "echo \"bias_noise $&density\"",
        ".endc",
    ])
    log = session.run(f"{key}_noise", body)
    return tuple(oscillator.echoed(log, name) for name in ("bias_noise", "bias_level", "bias_resistance"))


def feed(node, level, resistance, current):
    """A DC current into node through FEED_RATIO times its resistance."""
    # An ideal current source would leave the node unbounded while the operating point is
    # searched from zero, and the search fails on the rail.
    series = FEED_RATIO * resistance
    return [f"Vfeed feed_src 0 dc {level + current * series:.9g}", f"Rfeed feed_src xdut.{node} {series:.6g}"]


def admittance(session, name, freq, enable_at, tune=0.9, lines=(), reference=None):
    """Differential admittance across the tank at freq - SPAN, freq and freq + SPAN, and the bias readings."""
    # Readings are echoed less a reference, because echo keeps six digits, 10 uV on a rail.
    reference = reference or dict.fromkeys(READINGS, 0.0)
    body = "\n".join([
        board(session, enable_at=enable_at, tune=tune),
        *lines,
        "Iprobe xdut.basen xdut.basep dc 0 ac 1",
        ".control",
        "op",
        *[f"let reading_{key} = {reading} - ({reference[key]:.9g})" for key, (_, _, reading) in READINGS.items()],
        "echo \"readings " + " ".join(f"$&reading_{key}" for key in READINGS) + "\"",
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
    for key, count in (("tank_g", 3), ("tank_b", 3), ("readings", len(READINGS))):
        found = re.findall(rf"^{key}((?: \S+){{{count}}})\s*$", log, re.M)
        if len(found) != 1:
            raise MeasurementError(f"{name}: {key} was printed {len(found)} times")
        try:
            rows[key] = [float(value) for value in found[0].split()]
        except ValueError:
            raise MeasurementError(f"{name}: {key} is not a row of numbers: {found[0]}") from None
    return rows["tank_g"], rows["tank_b"], {key: reference[key] + value for key, value in zip(READINGS, rows["readings"])}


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
    _, enabled, levels = admittance(session, "slope", tank.freq, 0.0)
    loss, _, _ = admittance(session, "loss", tank.freq, None)
    capacitance = (enabled[2] - enabled[0]) / (2 * 2 * math.pi * 2 * SPAN)
    if capacitance <= 0:
        raise MeasurementError(f"the tank susceptance falls with frequency ({capacitance:.3g} F)")
    quality = 2 * math.pi * tank.freq * capacitance / loss[1]
    noise = density ** 2 / (4 * capacitance ** 2 * (2 * math.pi * OFFSET) ** 2 * tank.amplitude ** 2)
    print(f"tank: {tank.freq / 1e9:.3f} GHz, {tank.amplitude:.3f} V, C {capacitance * 1e15:.2f} fF, "
          f"Q {quality:.2f}, noise {density:.3g} A/rtHz (estimate)", flush=True)

    # step the gates by TUNE and each bias node by a fed current
    # A current into a ladder tap moves the taps above it too, so the sensitivities are
    # solved from all the steps together.
    slope = (enabled[2] - enabled[0]) / (2 * SPAN)
    densities, moves, shifts = {}, [], []
    for key in READINGS:
        densities[key], level, resistance = bias_noise(session, key)
        if key == "gate":
            steps = [{"tune": 0.9 + sign * TUNE_STEP} for sign in (-1, 1)]
        else:
            current = BIAS_SHIFT / resistance
            steps = [{"lines": feed(READINGS[key][1], level, resistance, sign * current)} for sign in (-1, 1)]
        _, lower, low = admittance(session, f"{key}_low", tank.freq, 0.0, reference=levels, **steps[0])
        _, upper, high = admittance(session, f"{key}_high", tank.freq, 0.0, reference=levels, **steps[1])
        moves.append([high[name] - low[name] for name in READINGS])
        shifts.append(-(upper[1] - lower[1]) / slope)
    sensitivities = dict(zip(READINGS, partial_sensitivities(moves, shifts)))

    # frequency modulation by each reading
    terms = {}
    for key, (label, _, reading) in READINGS.items():
        terms[key] = modulation(sensitivities[key], densities[key], OFFSET)
        print(f"{label}, {reading}: {densities[key] * 1e9:.2f} nV/rtHz at {OFFSET / 1e6:g} MHz, "
              f"{sensitivities[key] / 1e9:.2f} GHz/V, {10 * math.log10(terms[key]):.2f} dBc/Hz (estimate)", flush=True)
    print("left out: correlation between the terms, which are added as uncorrelated powers, and the large swing, "
          "which the small-signal .ac misses (AM-to-PM conversion, the varactor C-V averaged over the swing)", flush=True)

    print(f"tank_q = {quality:.3f}")
    print(f"gate_noise_nv = {densities['gate'] * 1e9:.3f}")
    print(f"gate_ghz_per_v = {sensitivities['gate'] / 1e9:.3f}")
    print(f"pn_tank_dbc = {10 * math.log10(noise):.2f}")
    for key in READINGS:
        print(f"pn_{key}_dbc = {10 * math.log10(terms[key]):.2f}")
    print(f"pn_1mhz_dbc = {10 * math.log10(noise + sum(terms.values())):.2f}")
    session.report()


if __name__ == "__main__":
    bench("pnoise", main)
