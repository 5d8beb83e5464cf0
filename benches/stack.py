#!/usr/bin/env python3
"""Headroom of the core and buffer stack at low supply."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas import oscillator  # noqa: E402
from vcomeas.board import board, tank_noise  # noqa: E402
from vcomeas.dc import node_voltage  # noqa: E402
from vcomeas.netlist import INSTANCE, devices  # noqa: E402
from vcomeas.record import MeasurementError, read_operating_point, read_wrdata  # noqa: E402
from vcomeas.spice import ROOT, Session, bench  # noqa: E402
from vcomeas.waveform import oscillation, window  # noqa: E402

PAIR = ["xcore.xqp", "xcore.xqn"]
CASCODES = ["xbuffer.xq3", "xbuffer.xq4"]
# Samples within 10% of a period's collector current peak count as the peak.
PEAK_SHARE = 0.9
SEED = 7103


def terminals_of(found, names):
    table = {name: terminals for kind, name, terminals in found if kind == "npn13g2"}
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"no HBT named {', '.join(missing)} in the netlist")
    return {name: table[name] for name in names}


def operating_point(session, pair, cascodes):
    """DC Vcb of the pair and Vce of the buffer cascodes, enabled, at the bench's supply."""
    nodes = sorted({node for terminals in (pair | cascodes).values() for node in terminals.values()} - {"0"})
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "op",
                         f"wrdata stack_op.dat {' '.join(f'v({node})' for node in nodes)}", ".endc"])
    session.run("stack_op", board(session, tune=0.9, code=3) + "\n" + control)
    values = read_operating_point(session.folder / "stack_op.dat")

    def voltage(terminals, first, second):
        return node_voltage(values, terminals[first]) - node_voltage(values, terminals[second])

    vcb = {name: voltage(terminals, "c", "b") for name, terminals in pair.items()}
    vce = {name: voltage(terminals, "c", "e") for name, terminals in cascodes.items()}
    return vcb, vce


def peak_vcb(session, pair, density):
    """The pair's smallest Vcb at its collector current peaks, and over the whole cycle."""
    stop = oscillator.STOP
    vectors = ["v(outp)", "v(outn)"]
    for name, terminals in pair.items():
        vectors += [f"v({terminals['c']})", f"v({terminals['b']})", f"@q.{INSTANCE}.{name}.qnpn13g2[ic]"]
    vectors = list(dict.fromkeys(vectors))
    body = "\n".join([board(session, tune=0.9, code=3), tank_noise(density, SEED),
                      oscillator.transient_control("stack.dat", stop, vectors)])
    session.run("stack_tran", body)
    record = read_wrdata(session.folder / "stack.dat", stop)
    oscillation(record, "v(outp)", "v(outn)", stop - oscillator.WINDOW, stop)

    at_peak, anywhere = np.inf, np.inf
    for name, terminals in pair.items():
        time, vcb = window(record.time, record[f"v({terminals['c']})"] - record[f"v({terminals['b']})"],
                           stop - oscillator.WINDOW, stop)
        _, current = window(record.time, record[f"@q.{INSTANCE}.{name}.qnpn13g2[ic]"], stop - oscillator.WINDOW, stop)
        peak = current >= PEAK_SHARE * current.max()
        at_peak = min(at_peak, float(vcb[peak].min()))
        anywhere = min(anywhere, float(vcb.min()))
    (session.folder / "stack.dat").unlink()
    return at_peak, anywhere


def main():
    session = Session()
    found = devices(session.netlist, ROOT / "design" / "vco122.spice")
    pair, cascodes = terminals_of(found, PAIR), terminals_of(found, CASCODES)

    # DC headroom
    vcb, vce = operating_point(session, pair, cascodes)
    for name, value in vcb.items():
        print(f"{name}: DC Vcb {value:.3f} V", flush=True)
    for name, value in vce.items():
        print(f"{name}: DC Vce {value:.3f} V", flush=True)

    # Vcb through the cycle
    density = oscillator.tank_noise_density(session)
    at_peak, anywhere = peak_vcb(session, pair, density)
    print(f"pair Vcb {at_peak:.3f} V at the current peak, {anywhere:.3f} V at least over the cycle", flush=True)

    print(f"pair_vcb_v = {min(vcb.values()):.4f}")
    print(f"pair_vcb_peak_v = {at_peak:.4f}")
    print(f"pair_vcb_min_v = {anywhere:.4f}")
    print(f"cascode_vce_v = {min(vce.values()):.4f}")
    session.report()


if __name__ == "__main__":
    bench("stack", main)
