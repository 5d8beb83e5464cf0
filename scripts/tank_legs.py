#!/usr/bin/env python3
"""Tank legs of the extracted core"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core_wires import read_variables, tank_legs  # noqa: E402

SIDES = ("p", "n")
MIM = "cap_cmim"
TOLERANCE = 0.005


class LegError(Exception):
    """An extracted netlist whose tank capacitors cannot be found as drawn."""


def size(text):
    """A drawn length such as 3.4u, in um."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u?)", text.strip().lower())
    if not match:
        raise LegError(f"cannot read the MIM size {text!r}")
    return float(match[1]) * (1.0 if match[2] else 1e6)


def capacitor(line):
    """Name, two nodes, width and length of a MIM line; None for other lines."""
    words = line.split()
    if len(words) < 4 or not words[0].lower().startswith("x") or words[3].lower() != MIM:
        return None
    parameters = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
    if "w" not in parameters or "l" not in parameters:
        raise LegError(f"{words[0]} gives no w or l")
    return words[0], words[1:3], size(parameters["w"]), size(parameters["l"])


def slug(name):
    return name.replace("bank bit ", "bank")


def split(text, shared, legs):
    """The netlist with every tank MIM's emitter side behind its own leg and the side's shared wire.

    shared is (L, R) of the via stack; legs holds (name, drawn side, L, R) for each capacitor.
    """
    lines = text.split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise LegError(f"expected one subcircuit, found {len(ends)} .ends lines")
    nodes = {word for line in lines if not line.startswith("*") for word in line.split()}
    found = [(index, capacitor(line)) for index, line in enumerate(lines)]
    found = [(index, device) for index, device in found if device is not None]

    added = ["* tank legs from scripts/tank_legs.py: via stack, then each capacitor's own leg"]
    for side in SIDES:
        emitter, other = f"emit{side}", f"emit{'n' if side == 'p' else 'p'}"
        comb = f"{emitter}_comb"
        if comb in nodes:
            raise LegError(f"{comb} is already in the netlist; it carries tank legs already")
        added += [f"Ltank_{emitter} {emitter} {emitter}_stack {shared[0] * 1e12:.4g}p",
                  f"Rtank_{emitter} {emitter}_stack {comb} {shared[1]:.4g}"]

        for name, drawn, inductance, resistance in legs:
            matches = [(index, device) for index, device in found
                       if abs(device[2] - drawn) < TOLERANCE and abs(device[3] - drawn) < TOLERANCE
                       and device[1].count(emitter) == 1 and other not in device[1]]
            if len(matches) != 1:
                raise LegError(f"expected one {drawn:g} um MIM on {emitter} for the {name} capacitor, "
                               f"found {len(matches)}")
            index, (device, terminals, _, _) = matches[0]
            node = f"{emitter}_{slug(name)}"
            words = lines[index].split()
            words[1 + terminals.index(emitter)] = node
            lines[index] = " ".join(words)
            added += [f"Lleg_{node} {comb} {node}_wire {inductance * 1e12:.4g}p",
                      f"Rleg_{node} {node}_wire {node} {resistance:.4g}"]
    lines[ends[0]:ends[0]] = added
    return "\n".join(lines)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: tank_legs.py LAYOUT.tcl SOURCE.spice TARGET.spice")
    layout, source, target = (Path(argument) for argument in sys.argv[1:])
    shared, legs = tank_legs(read_variables(layout))
    try:
        text = split(source.read_text(), shared, legs)
    except (OSError, LegError) as error:
        print(f"tank_legs: failed: {error}", file=sys.stderr)
        sys.exit(1)
    target.write_text(text)
    print(f"tank_legs: {len(legs)} capacitors a side behind {shared[0] * 1e12:.3g} pH and {shared[1]:.3g} ohm "
          f"of shared wire, written to {target}", flush=True)


if __name__ == "__main__":
    main()
