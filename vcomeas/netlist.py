"""Kit devices of the whole circuit, named as ngspice names their nodes in a testbench."""
import re
from pathlib import Path

from .record import MeasurementError

TOP = "vco122"
INSTANCE = "xdut"
BENCH_NODES = ["vcc", "0", "iref", "en", "tune", "b2", "b1", "b0", "outp", "outn",
               "tsel_det", "tsel_isns", "tsel_tune", "test"]
TERMINALS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
             "npn13g2": ("c", "b", "e", "bn")}


def subcircuits(text):
    """Ports and element lines of every subcircuit in a SPICE text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.I | re.M | re.S):
        ports = [word.lower() for word in match[2].split() if "=" not in word]
        lines = [line.split("$")[0].split() for line in match[3].split("\n")]
        found[match[1].lower()] = (ports, [words for words in lines if words and words[0][0] in "xX"])
    return found


def _element(words):
    """Nodes and model of an X line, its parameters dropped."""
    plain = [word.lower() for word in words[1:] if "=" not in word]
    return words[0].lower(), plain[:-1], plain[-1]


def devices(cells_path, top_path):
    """(kind, name, {terminal: node}) for every sg13_lv and npn13G2 device of the whole circuit."""
    cells = subcircuits(Path(cells_path).read_text(errors="replace"))
    top = subcircuits(Path(top_path).read_text(errors="replace"))
    if TOP not in top:
        raise MeasurementError(f"{top_path} holds no subcircuit {TOP}")
    top_ports, top_lines = top[TOP]
    if len(top_ports) != len(BENCH_NODES):
        raise MeasurementError(f"{TOP} has {len(top_ports)} ports, the testbench drives {len(BENCH_NODES)}")
    outer = dict(zip(top_ports, BENCH_NODES))

    def top_node(net):
        return outer.get(net, f"{INSTANCE}.{net}")

    found = []
    for words in top_lines:
        name, nodes, model = _element(words)
        if model not in cells:
            continue
        ports, lines = cells[model]
        if len(ports) != len(nodes):
            raise MeasurementError(f"{name} connects {len(nodes)} nodes to {model}, which has {len(ports)} ports")
        inner = {port: top_node(net) for port, net in zip(ports, nodes)}
        for device in lines:
            device_name, device_nodes, kind = _element(device)
            if kind not in TERMINALS:
                continue
            terminals = TERMINALS[kind]
            named = {terminal: inner.get(node, f"{INSTANCE}.{name}.{node}")
                     for terminal, node in zip(terminals, device_nodes)}
            found.append((kind, f"{name}.{device_name}", named))
    if not any(kind == "npn13g2" for kind, _, _ in found):
        raise MeasurementError("no npn13G2 device was found in the netlist")
    return found
