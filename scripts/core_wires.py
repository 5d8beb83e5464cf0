#!/usr/bin/env python3
"""Drawn core wires"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Metal stack of SG13G2 (bottom and thickness in um), from the kit's 2.5D view of its back end
LAYERS = {
    "metal1": (1.04, 0.42), "metal2": (2.00, 0.49), "metal3": (3.03, 0.49),
    "metal4": (4.06, 0.49), "metal5": (5.09, 0.49), "topmetal1": (6.43, 2.00),
}

# Typical sheet resistance (ohm per square) and resistance of one cut, from the kit's Magic extraction rules
SHEET = {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "metal4": 0.088, "metal5": 0.088, "topmetal1": 0.018}
VIA_OHMS = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2}

# Cut arrays as Magic draws them: border, size, spacing and the wider spacing of large arrays (um)
CUTS = {"via1": (0.005, 0.19, 0.22, 0.29), "via2": (0.005, 0.19, 0.22, 0.29), "via3": (0.005, 0.19, 0.22, 0.29),
        "via4": (0.005, 0.19, 0.22, 0.29), "topvia1": (0.1, 0.42, 0.42, 0.42)}
LARGE = 1.42
MU0_4PI = 1e-7

NAMES = ("npn_per_side", "npn_columns", "npn_pitch", "leg_width", "base_depth", "rail_top", "fixed_reach", "fixed_pad",
         "bank_mim", "bank_side", "switch_width", "switch_length", "switch_fingers", "bank_strap_height", "row_gap",
         "switch_gap", "via_pad", "varactor_mim", "plate_gap", "plate_space", "pair_gap")

# Fixed offsets of the kit's cells and of the script's rows (um)
BLOCK_TOP = -3.33 - 1.0
PLATE_INSET = 0.8
EMITTER_STRIP = (-0.785, 0.77)
BASE_TOP = -1.02
BASE_LABEL = 3.6
STRIP_REACH = 0.925
RING_REACH = 3.35
VARACTOR_TOP = -0.6
TOPMETAL_SPACE = 1.64


@dataclass
class Segment:
    """A straight piece of wire along one axis, carrying a signed fraction of the port current."""

    axis: str
    start: float
    end: float
    across: tuple
    width: float
    thickness: float
    fraction: float
    ohms: float


def read_variables(path):
    """The numbers and lists that the layout script sets at its top level."""
    found = {}
    for name, value in re.findall(r"^set (\w+) (\{[^}]*\}|\S+)\s*$", Path(path).read_text(), re.M):
        words = value.strip("{}").split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            continue
        found[name] = numbers if value.startswith("{") else numbers[0]
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise SystemExit(f"core_wires: {path} sets no {', '.join(missing)}")
    return found


def middle(layer):
    bottom, thickness = LAYERS[layer]
    return bottom + thickness / 2


def cut_count(via, width, height):
    """Cuts that Magic puts in a via area of width by height um."""
    border, size, spacing, wide = CUTS[via]
    if min(width, height) >= LARGE:
        spacing = wide
    count = 1
    for side in (width, height):
        count *= max(0, math.floor((side - 2 * border + spacing) / (size + spacing)))
    if count == 0:
        raise SystemExit(f"core_wires: a {via} area of {width:.3f} x {height:.3f} um holds no cut")
    return count


def fed_line(axis, across, feed, taps, width, layer, thickness=None, sheet=None):
    """Segments of a straight wire fed at one point and tapped at others, each tap taking its share."""
    thickness = LAYERS[layer][1] if thickness is None else thickness
    sheet = SHEET[layer] if sheet is None else sheet
    points = sorted({feed, *(place for place, _ in taps)})
    segments = []
    for low, high in zip(points, points[1:]):
        if low >= feed:
            current = sum(share for place, share in taps if place >= high)
        else:
            current = -sum(share for place, share in taps if place <= low)
        if current:
            segments.append(Segment(axis, low, high, across, width, thickness, current, sheet * (high - low) / width))
    return segments


def g(u, d):
    return u * math.asinh(u / d) - math.hypot(u, d)


def mutual(first, second):
    """Partial mutual inductance (H) of two segments; the self term uses the bar's mean distance."""
    if first.axis != second.axis:
        return 0.0
    distance = math.dist(first.across, second.across)
    mean = 0.2235 * ((first.width + first.thickness + second.width + second.thickness) / 2)
    d = max(distance, mean) * 1e-6
    a1, a2, b1, b2 = (value * 1e-6 for value in (first.start, first.end, second.start, second.end))
    return MU0_4PI * (g(b2 - a1, d) - g(b2 - a2, d) - g(b1 - a1, d) + g(b1 - a2, d))


def lumped(segments, contact_ohms=0.0):
    """Series L (H) and R (ohm) that store the same energy and lose the same power as the segments."""
    inductance = sum(a.fraction * b.fraction * mutual(a, b) for a in segments for b in segments)
    resistance = sum(segment.fraction ** 2 * segment.ohms for segment in segments) + contact_ohms
    return inductance, resistance


def axis_reach(v):
    """Half the gap that the bank switches take about the differential axis."""
    pitch = v["switch_length"] + 0.38
    half_widths = [fingers / 2 * pitch / 2 + 0.15 for fingers in v["switch_fingers"]]
    return max(v["switch_gap"] / 2 + 2 * width + 0.3 + v["via_pad"] + 0.3 for width in half_widths)


def stack_span(v, comb):
    """Left, right, bottom and top of the via stack from the emitter strip up to TopMetal1."""
    right = -(v["fixed_reach"] + v["fixed_pad"] + TOPMETAL_SPACE)
    return sum(comb) - right, right, -v["base_depth"], EMITTER_STRIP[1]


def pair_places(v):
    """Emitter places, sheet and capacitor centres of the emitp half, as the layout script derives them."""
    axis = axis_reach(v)
    plate = v["varactor_mim"] + 1.2
    tank_top = -(v["base_depth"] + 0.3)
    varactor_x = -(axis + max(v["bank_mim"]) + 1.2 + v["plate_gap"] + plate / 2)
    pair_length = STRIP_REACH + (v["npn_columns"] - 1) * v["npn_pitch"] + RING_REACH
    comb = (min(varactor_x + plate / 2 - PLATE_INSET - v["leg_width"], -(v["pair_gap"] / 2 + pair_length)),
            -(axis + PLATE_INSET))
    first = comb[0] + STRIP_REACH
    emitters = [first + column * v["npn_pitch"] for column in range(round(v["npn_columns"]))]

    # Bank capacitors from bit 2, rows below the pair going down and rows above it going up, each
    # moved towards the pair as far as its switch straps allow; then the varactor capacitor
    capacitors = []
    row_edge = {-1: BLOCK_TOP, 1: v["rail_top"] + v["row_gap"]}
    plate_edge = {-1: tank_top, 1: v["rail_top"]}
    for bit in sorted(range(len(v["bank_mim"])), reverse=True):
        row = round(v["bank_side"][bit])
        side = v["bank_mim"][bit]
        finger_width = v["switch_width"][bit] / v["switch_fingers"][bit]
        height = max(side + 1.8, finger_width + 0.74 + 2.0)
        half = side / 2 + 0.6
        slack = half - 0.6 - v["bank_strap_height"] - 0.05
        y = row_edge[row] + row * height / 2
        if row < 0:
            y = min(y + slack, plate_edge[row] - half)
        else:
            y = max(y - slack, plate_edge[row] + half)
        capacitors.append((f"bank bit {bit}", (-(axis + 0.6 + side / 2), y), side))
        row_edge[row] += row * height
        plate_edge[row] = y + row * (half + v["plate_space"])
    capacitors.append(("varactor", (varactor_x, VARACTOR_TOP - v["base_depth"] - plate / 2), v["varactor_mim"]))
    return emitters, comb, capacitors


def base_wire(v):
    """From the base contacts along the widened Metal1 base strip to the label outside the ring."""
    emitters, _, _ = pair_places(v)
    label = emitters[0] - BASE_LABEL
    width = v["base_depth"] + BASE_TOP
    segments = fed_line("x", (0.0, middle("metal1")), label, [(x, 1 / len(emitters)) for x in emitters],
                        width, "metal1")
    return lumped(segments)


def emitter_wire(v):
    """From the emitters along the Metal2 strip to the label over the middle of the via stack and the sheet."""
    emitters, comb, _ = pair_places(v)
    label = sum(comb) / 2
    width = EMITTER_STRIP[1] - EMITTER_STRIP[0]
    segments = fed_line("x", (0.0, middle("metal2")), label, [(x, 1 / len(emitters)) for x in emitters],
                        width, "metal2")

    # Via1 from each emitter's Metal1 to the strip, eight cuts an emitter, all emitters in parallel
    contact = VIA_OHMS["via1"] / 8 / len(emitters)
    return lumped(segments, contact)


def bank_wire(v, bit):
    """From one bank capacitor's bottom plate along its Metal5 bar, down the via stack and the Metal2 strap to the label."""
    pitch = v["switch_length"] + 0.38
    half_fingers = [fingers / 2 for fingers in v["switch_fingers"]]
    half_widths = [fingers * pitch / 2 + 0.15 for fingers in half_fingers]
    axis = max(v["switch_gap"] / 2 + 2 * width + 0.3 + v["via_pad"] + 0.3 for width in half_widths)
    left = -(v["switch_gap"] / 2 + half_widths[bit])
    via_right = left - half_widths[bit] - 0.3
    via_left = via_right - v["via_pad"]
    stack_x = (via_left + via_right) / 2
    height = v["bank_strap_height"]

    # Metal5 bar, via stack and Metal2 strap
    segments = fed_line("x", (0.0, middle("metal5")), -(axis + 0.6), [(stack_x, 1.0)], height, "metal5")
    segments.append(Segment("z", sum(LAYERS["metal2"]), LAYERS["metal5"][0], (stack_x, 0.0), v["via_pad"], height, -1.0, 0.0))
    segments += fed_line("x", (0.0, middle("metal2")), stack_x, [(left, 1.0)], height, "metal2")
    vias = sum(VIA_OHMS[via] / cut_count(via, v["via_pad"] - 0.1, height - 0.1) for via in ("via2", "via3", "via4"))
    return lumped(segments, vias)


def tank_paths(v):
    """Segments from the emitter label to each tank capacitor's centre: up the via stack under the whole
    strip, along it on TopMetal1 to the middle of the sheet, up or down the sheet, then across the
    capacitor's top plate.

    The pair's emitters, the label and the fixed capacitor all sit on the Metal2 strip, and every
    emitter lies under the stack, so the stack carries the tank current only. The sheet reaches the
    middle of every bank capacitor and the inner edge of the varactor capacitor's top plate.
    """
    _, (left, right), capacitors = pair_places(v)
    stack_left, stack_right, stack_bottom, stack_top = stack_span(v, (left, right))
    length, height = stack_right - stack_left, stack_top - stack_bottom
    bottom, top = sum(LAYERS["metal2"]), LAYERS["topmetal1"][0]
    stack = sum(VIA_OHMS[via] / cut_count(via, length - 0.1, height - 0.1) for via in ("via2", "via3", "via4"))
    stack += VIA_OHMS["topvia1"] / cut_count("topvia1", length - 0.64, height - 0.64)
    feed = ((stack_left + stack_right) / 2, (stack_bottom + stack_top) / 2)
    sheet = (stack_left + right) / 2
    foot = VARACTOR_TOP - v["base_depth"] - PLATE_INSET - v["leg_width"] / 2

    # Shared by every capacitor of one side
    shared = [Segment("z", bottom, top, feed, length, height, 1.0, 0.0)]
    shared += fed_line("x", (feed[1], middle("topmetal1")), feed[0], [(sheet, 1.0)], height, "topmetal1")

    # Own part of each capacitor
    branches = []
    for name, (x, y), side in capacitors:
        turn = y if name.startswith("bank") else foot
        own = fed_line("y", (sheet, middle("topmetal1")), feed[1], [(turn, 1.0)], right - stack_left, "topmetal1")
        own += fed_line("x", (turn, middle("topmetal1")), sheet, [(x, 1.0)], side, "topmetal1")
        own += fed_line("y", (x, middle("topmetal1")), turn, [(y, 1.0)], side, "topmetal1")
        branches.append((name, side, own))
    return shared, stack, branches


def tank_legs(v):
    """The shared L and R of one side's tank path, then each capacitor's name, drawn side, L and R.

    Each branch is its whole path less the shared part, so it also holds the mutual terms between the two.
    """
    shared, stack, branches = tank_paths(v)
    common = lumped(shared, stack)
    legs = []
    for name, side, own in branches:
        inductance, resistance = lumped(shared + own, stack)
        legs.append((name, side, inductance - common[0], resistance - common[1]))
    return common, legs


@dataclass
class InnerWire:
    """One drawn path inside the core, from a node of the netlist to one terminal of one device.

    A path with no device is a trunk that only other paths hang from.
    """

    name: str
    feed: str
    node: str
    inductance: float
    resistance: float
    device: tuple = None
    net: str = ""


def inner_wires(v):
    """Every drawn path inside the core and the device terminal it feeds, both sides.

    A redrawn core changes this table and the geometry functions above it. Each device is named by
    model, drawn width and length (um) and the net its terminal sits on in the plain netlist.
    """
    (stack_inductance, stack_resistance), legs = tank_legs(v)
    table = []
    for side in ("p", "n"):
        emitter = f"emit{side}"
        stack = f"{emitter}_stack"

        # Emitter via stack, then each tank capacitor's top plate
        table.append(InnerWire(f"{emitter} via stack", emitter, stack, stack_inductance, stack_resistance))
        for name, drawn, inductance, resistance in legs:
            node = f"{emitter}_{name.replace('bank bit ', 'bank')}"
            table.append(InnerWire(f"{emitter} stack to the {name} capacitor", stack, node, inductance, resistance,
                                   ("cap_cmim", drawn, drawn), emitter))

        # Bottom plate of each bank capacitor to its switch drain
        for bit, drawn in enumerate(v["bank_mim"]):
            inductance, resistance = bank_wire(v, bit)
            switch = f"sw{bit}{side}"
            table.append(InnerWire(f"{switch} switch to the bank bit {bit} bottom plate", switch, f"{switch}_plate",
                                   inductance, resistance, ("cap_cmim", drawn, drawn), switch))
    return table


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: core_wires.py LAYOUT.tcl OUTPUT.spice")
    source, output = Path(sys.argv[1]), Path(sys.argv[2])
    variables = read_variables(source)
    print(f"core_wires: reading {source}")

    # Compute each port wire
    wires = []
    inductance, resistance = base_wire(variables)
    wires += [("basep", "base wire", inductance, resistance), ("basen", "base wire", inductance, resistance)]
    inductance, resistance = emitter_wire(variables)
    wires += [("emitp", "emitter wire", inductance, resistance), ("emitn", "emitter wire", inductance, resistance)]
    for port, what, inductance, resistance in wires:
        print(f"core_wires: {port:6s} {what:18s} {inductance * 1e12:7.3f} pH {resistance:7.3f} ohm")

    # List the wires inside the core
    for wire in inner_wires(variables):
        print(f"core_wires: inside the core, {wire.name}: {wire.inductance * 1e12:.3f} pH {wire.resistance:.3f} ohm")

    # Write the subcircuit
    pins = " ".join(f"{port} {port}_core" for port, *_ in wires)
    lines = [
        f"* Generated by scripts/core_wires.py from {source.as_posix()}; do not edit.",
        "* Drawn port wires of the core",
        "* Magic extracts capacitance only, so each port wire of the drawn core is given here as one",
        "* series inductor and resistor: partial inductance of its straight strips and via stacks,",
        "* typical sheet and via resistance. Pin NAME is the outside end, NAME_core the core's port.",
        "* The wires inside the core are in its netlists under build/wired (make wired).",
        f".subckt core_wires {pins}",
    ]
    for port, what, inductance, resistance in wires:
        lines += [f"* {what}", f"L{port} {port} {port}_wire {inductance * 1e12:.4g}p",
                  f"R{port} {port}_wire {port}_core {resistance:.4g}"]
    lines.append(".ends core_wires")
    output.write_text("\n".join(lines) + "\n")
    print(f"core_wires: wrote {output}")


if __name__ == "__main__":
    main()
