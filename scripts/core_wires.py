#!/usr/bin/env python3
"""Drawn core port wires"""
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

NAMES = ("npn_per_side", "npn_columns", "npn_pitch_x", "npn_pitch_y", "npn_inner", "strap_height", "trunk_width",
         "bank_mim", "switch_width", "switch_length", "switch_fingers", "bank_strap_height", "switch_gap", "via_pad",
         "varactor_mim", "plate_gap")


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


def base_wire(v):
    """From the base contacts of one half along the row straps and the outer trunk to the label."""
    rows = round(v["npn_per_side"] / v["npn_columns"])
    columns = round(v["npn_columns"])
    outer = v["npn_inner"] + (columns - 1) * v["npn_pitch_x"]
    trunk_x = -(outer + 3.4 - v["trunk_width"] / 2)
    strap_y = [row * v["npn_pitch_y"] - 1.01 - v["strap_height"] / 2 for row in range(rows)]
    label_y = (strap_y[0] + strap_y[-1]) / 2

    # Trunk on Metal3, straps on Metal2 and Metal3 in parallel
    segments = fed_line("y", (trunk_x, middle("metal3")), label_y, [(y, 1 / rows) for y in strap_y],
                        v["trunk_width"], "metal3")
    stack_middle = (LAYERS["metal2"][0] + sum(LAYERS["metal3"])) / 2
    stack_thickness = sum(LAYERS["metal3"]) - LAYERS["metal2"][0]
    for y in strap_y:
        taps = [(-(v["npn_inner"] + column * v["npn_pitch_x"]), 1 / (rows * columns)) for column in range(columns)]
        segments += fed_line("x", (y, stack_middle), trunk_x, taps, v["strap_height"], "metal2",
                             stack_thickness, SHEET["metal2"] / 2)

    # Via1 onto each cell's base strip, all cells in parallel
    contact = VIA_OHMS["via1"] / cut_count("via1", 1.6, 0.64) / (rows * columns)
    return lumped(segments, contact)


def emitter_wire(v):
    """From the emitters of one half up their via stacks and across the TopMetal1 plane to the label."""
    rows = round(v["npn_per_side"] / v["npn_columns"])
    columns = round(v["npn_columns"])
    count = rows * columns
    label = (-(v["npn_inner"] + (columns - 1) * v["npn_pitch_x"] / 2), (rows - 1) * v["npn_pitch_y"] / 2)
    cells = [(-(v["npn_inner"] + column * v["npn_pitch_x"]), row * v["npn_pitch_y"])
             for row in range(rows) for column in range(columns)]

    # Via stacks from Metal2 to TopMetal1, side by side
    bottom, top = sum(LAYERS["metal2"]), LAYERS["topmetal1"][0]
    segments = [Segment("z", bottom, top, cell, 1.85, 1.555, 1 / count, 0.0) for cell in cells]
    inductance, _ = lumped(segments)
    per_cell = (VIA_OHMS["via2"] / cut_count("via2", 1.6, 1.315) + VIA_OHMS["via3"] / cut_count("via3", 1.75, 1.455)
                + VIA_OHMS["via4"] / cut_count("via4", 1.75, 1.455) + VIA_OHMS["topvia1"] / cut_count("topvia1", 3.0, 3.0))

    # The plane is wider than it is long, so each contact's share is taken as its own strip
    # one cell pitch wide, straight from the label, with no coupling between the strips.
    plane_l = plane_r = 0.0
    for x, y in cells:
        length = math.dist((x, y), label)
        strip = Segment("x", 0.0, length, (0.0, middle("topmetal1")), v["npn_pitch_x"], LAYERS["topmetal1"][1],
                        1 / count, SHEET["topmetal1"] * length / v["npn_pitch_x"])
        strip_l, strip_r = lumped([strip])
        plane_l += strip_l
        plane_r += strip_r
    return inductance + plane_l, per_cell / count + plane_r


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


def tank_plane(v):
    """TopMetal1 from the emitter label to each tank capacitor's centre, as a strip as wide as the capacitor.

    This part lies between the pair and the tank inside the core, so no port wire holds it.
    """
    pitch = v["switch_length"] + 0.38
    rows = round(v["npn_per_side"] / v["npn_columns"])
    label = (-(v["npn_inner"] + (v["npn_columns"] - 1) * v["npn_pitch_x"] / 2), (rows - 1) * v["npn_pitch_y"] / 2)
    half_widths = [fingers / 2 * pitch / 2 + 0.15 for fingers in v["switch_fingers"]]
    axis = max(v["switch_gap"] / 2 + 2 * width + 0.3 + v["via_pad"] + 0.3 for width in half_widths)
    block_top = -3.33 - 1.0

    # Bank capacitors from bit 2 down, then the varactor capacitor outboard of them
    capacitors, top = [], block_top
    for bit in sorted(range(len(v["bank_mim"])), reverse=True):
        side = v["bank_mim"][bit]
        finger_width = v["switch_width"][bit] / v["switch_fingers"][bit]
        height = max(side + 1.8, finger_width + 0.74 + 2.0)
        capacitors.append((f"bank bit {bit}", (-(axis + 0.6 + side / 2), top - height / 2), side))
        top -= height
    plate = v["varactor_mim"] + 1.2
    centre = (-(axis + max(v["bank_mim"]) + 1.2 + v["plate_gap"] + plate / 2), block_top - plate / 2)
    capacitors.append(("varactor", centre, v["varactor_mim"]))

    found = []
    for name, place, side in capacitors:
        length = math.dist(label, place)
        strip = Segment("x", 0.0, length, (0.0, middle("topmetal1")), side, LAYERS["topmetal1"][1], 1.0,
                        SHEET["topmetal1"] * length / side)
        found.append((name, *lumped([strip])))
    return found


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
    for bit in range(len(variables["bank_mim"])):
        inductance, resistance = bank_wire(variables, bit)
        wires += [(f"sw{bit}p", f"bank wire, bit {bit}", inductance, resistance),
                  (f"sw{bit}n", f"bank wire, bit {bit}", inductance, resistance)]
    for port, what, inductance, resistance in wires:
        print(f"core_wires: {port:6s} {what:18s} {inductance * 1e12:7.3f} pH {resistance:7.3f} ohm")

    plane = tank_plane(variables)
    for name, inductance, resistance in plane:
        print(f"core_wires: inside the core, emitter label to the {name} capacitor: {inductance * 1e12:.3f} pH {resistance:.3f} ohm")

    # Write the subcircuit
    pins = " ".join(f"{port} {port}_core" for port, *_ in wires)
    lines = [
        f"* Generated by scripts/core_wires.py from {source.as_posix()}; do not edit.",
        "* Drawn port wires of the core",
        "* Magic extracts capacitance only, so each port wire of the drawn core is given here as one",
        "* series inductor and resistor: partial inductance of its straight strips and via stacks,",
        "* typical sheet and via resistance. Pin NAME is the outside end, NAME_core the core's port.",
        f".subckt core_wires {pins}",
    ]
    for port, what, inductance, resistance in wires:
        lines += [f"* {what}", f"L{port} {port} {port}_wire {inductance * 1e12:.4g}p",
                  f"R{port} {port}_wire {port}_core {resistance:.4g}"]
    lines.append(".ends core_wires")
    lines.append("* Inside the core, in no port wire: TopMetal1 from the emitter label to each tank capacitor")
    lines += [f"* {name}: {inductance * 1e12:.4g} pH, {resistance:.4g} ohm" for name, inductance, resistance in plane]
    output.write_text("\n".join(lines) + "\n")
    print(f"core_wires: wrote {output}")


if __name__ == "__main__":
    main()
