#!/usr/bin/env python3
"""Stability of the bias loops."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas.board import board  # noqa: E402
from vcomeas.loopgain import insert_probe, margin, peak_gain, probe_control, read_loop, smallest  # noqa: E402
from vcomeas.netlist import INSTANCE, TOP, subcircuits  # noqa: E402
from vcomeas.record import MeasurementError  # noqa: E402
from vcomeas.spice import ROOT, Session, bench  # noqa: E402

# Each entry breaks one loop: (name, cell, placement, instance, terminal). The placement is the
# cell's instance in vco122, and the probe goes in series with the terminal of the instance inside
# the cell. The terminal must be where the loop's signal enters the instance (a gate or a base).
LOOPS = [
    ("helper", "ibias", "Xibias", "Xnhelp", "g"),
    ("core_regulator", "vreg", "Xvreg", "Xpass", "g"),
    ("buffer_regulator", "vreg", "Xvregb", "Xpass", "g"),
]

# Regenerative return paths that stay under unity gain at every frequency, so they have no
# crossing and no margin. Their peak gain is printed, and one that reaches 1 fails the bench.
PATHS = [
    ("colref_shunt", "vbias", "Xvbias", "Xpcascshunt", "g"),
    ("copy_cascode", "ibias", "Xibias", "Xngen", "g"),
]


def placements(cell):
    """Hierarchical names of every instance of a cell in the whole circuit."""
    top = subcircuits((ROOT / "design" / f"{TOP}.spice").read_text(errors="replace"))
    if TOP not in top:
        raise MeasurementError(f"design/{TOP}.spice holds no subcircuit {TOP}")
    found = []
    for words in top[TOP][1]:
        plain = [word for word in " ".join(words).split(";")[0].split() if "=" not in word]
        if plain[-1].lower() == cell.lower():
            found.append(f"{INSTANCE}.{plain[0].lower()}")
    return found


def loop_response(session, name, cell, placement, instance, terminal):
    """Break one loop, inject voltage and then current, and return frequency and loop gain."""
    found = placements(cell)
    path = f"{INSTANCE}.{placement.lower()}"
    if path not in found:
        raise MeasurementError(f"{TOP} holds no instance {placement} of {cell} (it has {', '.join(found) or 'none'})")
    netlist = session.netlist
    text, probe = insert_probe(netlist.read_text(errors="replace"), cell, instance, terminal, name)
    probed = session.folder / f"cells_{name}.spice"
    probed.write_text(text)
    others = [other for other in found if other != path]
    control, vectors = probe_control(path, probe, f"{name}.dat", others)

    # run the whole circuit on the probed copy of the cells
    session.netlist = probed
    try:
        session.run(name, board(session, tune=0.9, code=3) + "\n" + control)
    finally:
        session.netlist = netlist
    return read_loop(session.folder / f"{name}.dat", vectors)


def main():
    session = Session()
    margins = {}

    # loops that must cross unity
    for name, cell, placement, instance, terminal in LOOPS:
        frequency, loop = loop_response(session, name, cell, placement, instance, terminal)
        margins[name] = margin(frequency, loop)
        print(f"{name}: {placement}.{instance}.{terminal}, loop gain {abs(loop[0]):.4g} at {frequency[0]:.3g} Hz, "
              f"margin {margins[name].phase_deg:.2f} deg at {margins[name].crossing_hz / 1e6:.2f} MHz", flush=True)

    # return paths that must stay under unity
    peaks = {}
    for name, cell, placement, instance, terminal in PATHS:
        frequency, loop = loop_response(session, name, cell, placement, instance, terminal)
        peaks[name] = peak_gain(frequency, loop)
        print(f"{name}: {placement}.{instance}.{terminal}, return ratio {loop[0].real:.4g} at {frequency[0]:.3g} Hz, "
              f"peak magnitude {peaks[name]:.4g}", flush=True)
        if peaks[name] >= 1:
            raise MeasurementError(f"the return path {name} reaches a gain of {peaks[name]:.3g}, so it crosses "
                                   f"unity and needs a margin as an entry of LOOPS")

    worst, result = smallest(margins)
    print(f"smallest margin: {worst}", flush=True)
    print(f"pm_deg = {result.phase_deg:.2f}")
    for name, result in margins.items():
        print(f"{name}_pm_deg = {result.phase_deg:.2f}")
        print(f"{name}_unity_mhz = {result.crossing_hz / 1e6:.3f}")
    for name, peak in peaks.items():
        print(f"{name}_peak_gain = {peak:.4f}")
    session.report()


if __name__ == "__main__":
    bench("stability", main)
