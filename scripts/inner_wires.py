#!/usr/bin/env python3
"""Drawn wiring inside the core"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from core_wires import inner_wires, read_variables  # noqa: E402

# Kit name that signoff takes for a wire in a project netlist; its model is design/inductor2.spice.
MODEL = "inductor2"
TOLERANCE = 0.005


class WireError(Exception):
    """A netlist whose devices cannot be matched to the drawn paths."""


def size(text):
    """A drawn length such as 3.4u or 3.4e-06, in um."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u?)", text.strip().lower())
    if not match:
        raise WireError(f"cannot read the size {text!r}")
    return float(match[1]) * (1.0 if match[2] else 1e6)


def element(line):
    """Name, nodes, model and parameters of an X line; None for other lines."""
    words = line.split()
    if not words or not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        return None
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters


def drawn_as(found, device):
    """Whether an element is the device (model, width, length), in either orientation."""
    model, width, length = device
    _, _, name, parameters = found
    if name != model.lower():
        return False
    if "w" not in parameters or "l" not in parameters:
        raise WireError(f"{found[0]} ({name}) gives no w or l")
    sizes = (size(parameters["w"]), size(parameters["l"]))
    return any(abs(a - width) < TOLERANCE and abs(b - length) < TOLERANCE
               for a, b in (sizes, sizes[::-1]))


def wire(text, table):
    """The netlist of one subcircuit with each drawn path of the table in place.

    Each path becomes an inductor2 from its feed to a new node, and the device terminal that it feeds
    moves from its net to that node.
    """
    text = re.sub(r"\n\+", " ", text)
    lines = text.split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise WireError(f"expected one subcircuit, found {len(ends)} .ends lines")
    nodes = {word.lower() for line in lines if line.strip() and not line.lstrip().startswith("*")
             for word in line.split() if "=" not in word}
    elements = [(index, element(line)) for index, line in enumerate(lines)]
    elements = [(index, found) for index, found in elements if found is not None]

    # Check the nodes before any change
    made = set()
    for path in table:
        if path.node in nodes or path.node in made:
            raise WireError(f"node {path.node} of '{path.name}' is already in the netlist; it is wired already")
        if path.feed not in nodes and path.feed not in made:
            raise WireError(f"'{path.name}' starts from {path.feed}, which is in no netlist line and no earlier path")
        made.add(path.node)

    # Find each device terminal on the plain nets
    moves, added = {}, ["* drawn paths inside the core, from scripts/inner_wires.py"]
    for path in table:
        if path.device is not None:
            model, width, length = path.device
            matches = [(index, found) for index, found in elements
                       if drawn_as(found, path.device) and found[1].count(path.net) == 1]
            if len(matches) != 1:
                names = ", ".join(found[0] for _, found in matches)
                raise WireError(f"'{path.name}' feeds one {model} of {width:g} x {length:g} um on {path.net}; "
                                f"found {len(matches)}{f' ({names})' if names else ''}")
            index, found = matches[0]
            terminal = (index, found[1].index(path.net))
            if terminal in moves:
                raise WireError(f"'{path.name}' and '{moves[terminal].name}' feed the same terminal of {found[0]}")
            moves[terminal] = path
        added.append(f"Xwire_{path.node} {path.feed} {path.node} {MODEL} "
                     f"l={path.inductance * 1e12:.4g}p r={path.resistance:.4g}")

    # Move the terminals
    for (index, position), path in moves.items():
        words = lines[index].split()
        plain = [place for place, word in enumerate(words) if "=" not in word][1:-1]
        words[plain[position]] = path.node
        lines[index] = " ".join(words)
    lines[ends[0]:ends[0]] = added
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Put the drawn paths inside the core into one of its netlists.")
    parser.add_argument("layout", type=Path, help="the layout script, layout/vco_core.tcl")
    parser.add_argument("source", type=Path, help="plain netlist of the core, schematic or extracted")
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()
    table = inner_wires(read_variables(arguments.layout))
    try:
        text = wire(arguments.source.read_text(), table)
    except (OSError, WireError) as error:
        print(f"inner_wires: failed on {arguments.source}: {error}", file=sys.stderr)
        sys.exit(1)

    # Name the generator above the netlist
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    title = (f"* Generated by scripts/inner_wires.py from {arguments.source.as_posix()} and "
             f"{arguments.layout.as_posix()}; do not edit.\n")
    arguments.target.write_text(title + text)
    devices = sum(path.device is not None for path in table)
    print(f"inner_wires: {len(table)} paths, {devices} of them to a device terminal, written to {arguments.target}",
          flush=True)


if __name__ == "__main__":
    main()
