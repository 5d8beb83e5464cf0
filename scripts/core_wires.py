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

NAMES = ("npn_per_side", "npn_columns", "npn_pitch", "base_depth", "pair_gap", "fixed_mim", "bank_mim",
         "switch_width", "switch_length", "switch_fingers", "bank_strap_height", "strap_offset", "switch_gap",
         "via_pad", "varactor_mim", "plate_gap", "plate_space", "jumper_depth")

# Fixed offsets of the kit's cells and of the script's rows (um)
RING_BOTTOM = -3.33
PLATE_INSET = 0.8
EMITTER_STRIP = (-0.785, 0.77)
BASE_TOP = -1.02
STRIP_REACH = 0.925
RING_REACH = 3.35
TOPMETAL_SPACE = 1.64
TOPMETAL_WIDTH = 1.64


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


def places(v):
    """Emitter places, the emitter stack, the base jumper, and the capacitor centres of the p half, as the
    layout script derives them."""
    axis = axis_reach(v)
    widest = max(v["bank_mim"])
    last = -(v["pair_gap"] / 2 + RING_REACH)
    emitters = [last - column * v["npn_pitch"] for column in range(round(v["npn_columns"]))][::-1]
    stack = (emitters[0] - STRIP_REACH, -(v["fixed_mim"] / 2 + 0.03 + TOPMETAL_SPACE))
    jumper = (-(axis + 0.6 + widest + 0.03), -(axis + 0.57), RING_BOTTOM - v["jumper_depth"],
              EMITTER_STRIP[0] - TOPMETAL_SPACE)

    # Bank capacitors from bit 2 in rows under the pair, each centred on its row
    bank = {}
    edge = RING_BOTTOM - v["jumper_depth"] - 0.6
    for bit in sorted(range(len(v["bank_mim"])), reverse=True):
        side = v["bank_mim"][bit]
        finger_width = v["switch_width"][bit] / v["switch_fingers"][bit]
        height = max(side + 1.2 + v["plate_space"], finger_width + 0.74 + 2.0,
                     2 * (v["strap_offset"] + v["bank_strap_height"]) + v["plate_space"])
        bank[bit] = (-(axis + 0.6 + side / 2), edge - height / 2)
        edge -= height

    # Varactor capacitor outboard of the bank, and the emitter sheet over its top plate
    plate = v["varactor_mim"] + 1.2
    varactor = (-(axis + widest + 1.2 + v["plate_gap"] + plate / 2), EMITTER_STRIP[0] - 0.6 - plate / 2)
    sheet = (min(stack[0], varactor[0] - plate / 2 + PLATE_INSET), varactor[0] + plate / 2 - PLATE_INSET)
    return emitters, stack, jumper, bank, varactor, sheet


def base_wire(v):
    """From the label over the base jumper along the widened Metal1 base strip to the base contacts, both ways."""
    emitters, _, jumper, _, _, _ = places(v)
    label = (jumper[0] + jumper[1]) / 2
    width = v["base_depth"] + BASE_TOP
    segments = fed_line("x", (0.0, middle("metal1")), label, [(x, 1 / len(emitters)) for x in emitters],
                        width, "metal1")
    return lumped(segments)


def emitter_wire(v):
    """From the emitters along the Metal2 strip to the label in its middle."""
    emitters, stack, _, _, _, _ = places(v)
    label = (stack[0] + emitters[-1] + STRIP_REACH) / 2
    width = EMITTER_STRIP[1] - EMITTER_STRIP[0]
    segments = fed_line("x", (0.0, middle("metal2")), label, [(x, 1 / len(emitters)) for x in emitters],
                        width, "metal2")

    # Via1 from each emitter's Metal1 to the strip, eight cuts an emitter, all emitters in parallel
    contact = VIA_OHMS["via1"] / 8 / len(emitters)
    return lumped(segments, contact)


def stack_ohms(vias, length, height):
    """Resistance of via levels stacked over one area, Magic's TopVia1 area 0.32 um inside it."""
    total = 0.0
    for via in vias:
        inset = 0.64 if via == "topvia1" else 0.1
        total += VIA_OHMS[via] / cut_count(via, length - inset, height - inset)
    return total


def emitter_paths(v):
    """The emitter via stack, then the sheet down to the varactor capacitor's centre, and each side's
    path to the fixed capacitor: TopMetal1 to its top plate for emitp, Metal5 to its bottom plate for emitn.

    The label, the pair's emitters and the stack all sit along the strip, so the stack carries the
    tank current only, fed at its middle.
    """
    _, (left, right), _, _, varactor, sheet = places(v)
    length, height = right - left, EMITTER_STRIP[1] - EMITTER_STRIP[0]
    feed = ((left + right) / 2, (EMITTER_STRIP[0] + EMITTER_STRIP[1]) / 2)
    stack = [Segment("z", sum(LAYERS["metal2"]), LAYERS["topmetal1"][0], feed, length, height, 1.0, 0.0)]
    stack_resistance = stack_ohms(("via2", "via3", "via4", "topvia1"), length, height)

    # Sheet: along the strip to the middle of its overlap with the sheet, down the overlap's width,
    # then across the top plate to the capacitor's centre
    overlap = (max(left, sheet[0]), min(right, sheet[1]))
    entry = sum(overlap) / 2
    to_varactor = fed_line("x", (feed[1], middle("topmetal1")), feed[0], [(entry, 1.0)], TOPMETAL_WIDTH, "topmetal1")
    to_varactor += fed_line("y", (entry, middle("topmetal1")), feed[1], [(varactor[1], 1.0)],
                            overlap[1] - overlap[0], "topmetal1")
    to_varactor += fed_line("x", (varactor[1], middle("topmetal1")), entry, [(varactor[0], 1.0)],
                            v["varactor_mim"], "topmetal1")

    # Fixed capacitor: up the stack and along TopMetal1, or along Metal2 to Metal5 in parallel
    stacked = sum(LAYERS["metal5"]) - LAYERS["metal2"][0]
    fixed = {
        "p": lumped([Segment("z", sum(LAYERS["metal2"]), LAYERS["topmetal1"][0], feed, length, height, 1.0, 0.0)]
                    + fed_line("x", (feed[1], middle("topmetal1")), feed[0], [(0.0, 1.0)], TOPMETAL_WIDTH,
                               "topmetal1"), stack_resistance),
        "n": lumped(fed_line("x", (feed[1], middle("metal3")), feed[0], [(0.0, 1.0)], height, "metal2",
                             thickness=stacked, sheet=SHEET["metal2"] / 4)),
    }
    return lumped(stack, stack_resistance), lumped(to_varactor), fixed


def base_paths(v):
    """The base jumper from the Metal1 base strip up to TopMetal1, then the sheet down to each bank
    capacitor's centre."""
    _, _, (left, right, bottom, top), bank, _, _ = places(v)
    width = right - left
    feed = ((left + right) / 2, (-v["base_depth"] + BASE_TOP) / 2)
    foot = (bottom + top) / 2
    jumper = [Segment("z", sum(LAYERS["metal1"]), LAYERS["topmetal1"][0], feed, width, v["base_depth"] + BASE_TOP,
                      1.0, 0.0)]
    jumper += fed_line("y", (feed[0], middle("metal3")), feed[1], [(foot, 1.0)], width, "metal2",
                       thickness=sum(LAYERS["metal5"]) - LAYERS["metal2"][0], sheet=SHEET["metal2"] / 4)
    resistance = stack_ohms(("via1",), width, BASE_TOP + v["base_depth"])
    resistance += stack_ohms(("via2", "via3", "via4"), width, BASE_TOP - bottom)
    resistance += stack_ohms(("topvia1",), width, top - bottom)

    # Own part of each capacitor: down the sheet, then across to the capacitor's centre
    legs = {}
    for bit, (x, y) in bank.items():
        own = fed_line("y", (feed[0], middle("topmetal1")), foot, [(y, 1.0)], width, "topmetal1")
        own += fed_line("x", (y, middle("topmetal1")), feed[0], [(x, 1.0)], v["bank_mim"][bit], "topmetal1")
        legs[bit] = lumped(own)
    return lumped(jumper, resistance), legs


def bank_wire(v, bit):
    """From one bank capacitor's bottom plate along its Metal5 bar, down the via stack and the Metal2 strap to the switch."""
    pitch = v["switch_length"] + 0.38
    half_fingers = [fingers / 2 for fingers in v["switch_fingers"]]
    half_widths = [fingers * pitch / 2 + 0.15 for fingers in half_fingers]
    axis = axis_reach(v)
    left = -(v["switch_gap"] / 2 + half_widths[bit])
    via_right = left - half_widths[bit] - 0.3
    via_left = via_right - v["via_pad"]
    stack_x = (via_left + via_right) / 2
    side = v["bank_mim"][bit]
    height = min(v["bank_strap_height"], side / 2 + 0.6 - 0.05 - v["strap_offset"])
    finger_width = v["switch_width"][bit] / v["switch_fingers"][bit]
    strap = min(height, finger_width / 2 - 0.12 - v["strap_offset"])

    # Metal5 bar from the capacitor's centre, via stack and Metal2 strap
    segments = fed_line("x", (0.0, middle("metal5")), -(axis + 0.6 + side / 2), [(stack_x, 1.0)], height, "metal5")
    segments.append(Segment("z", sum(LAYERS["metal2"]), LAYERS["metal5"][0], (stack_x, 0.0), v["via_pad"], height, -1.0, 0.0))
    segments += fed_line("x", (0.0, middle("metal2")), stack_x, [(left, 1.0)], strap, "metal2")
    return lumped(segments, stack_ohms(("via2", "via3", "via4"), v["via_pad"], height))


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
    stack, to_varactor, fixed = emitter_paths(v)
    jumper, legs = base_paths(v)
    table = []
    for side in ("p", "n"):
        emitter, base = f"emit{side}", f"base{side}"

        # Emitter via stack and sheet to the varactor capacitor, strip to the fixed capacitor
        table.append(InnerWire(f"{emitter} via stack", emitter, f"{emitter}_stack", *stack))
        table.append(InnerWire(f"{emitter} stack to the varactor capacitor", f"{emitter}_stack", f"{emitter}_varactor",
                               *to_varactor, ("cap_cmim", v["varactor_mim"], v["varactor_mim"]), emitter))
        table.append(InnerWire(f"{emitter} strip to the fixed capacitor", emitter, f"{emitter}_fixed", *fixed[side],
                               ("cap_cmim", v["fixed_mim"], v["fixed_mim"]), emitter))

        # Base jumper and sheet to each bank capacitor's top plate
        table.append(InnerWire(f"{base} jumper", base, f"{base}_jumper", *jumper))
        for bit, drawn in enumerate(v["bank_mim"]):
            table.append(InnerWire(f"{base} jumper to the bank bit {bit} capacitor", f"{base}_jumper",
                                   f"{base}_bank{bit}", *legs[bit], ("cap_cmim", drawn, drawn), base))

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
