"""Operating points of the whole circuit."""
from .record import read_operating_point


def node_voltage(values, node):
    return 0.0 if node == "0" else values[f"v({node})"]


def hbt_vce(session, name, body, found):
    """Operating point; collector-emitter voltage of every HBT by device name."""
    nodes = sorted({node for kind, _, terminals in found if kind == "npn13g2"
                    for node in (terminals["c"], terminals["e"])} - {"0"})
    data = f"{name}.dat"
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "op",
                         f"wrdata {data} {' '.join(f'v({node})' for node in nodes)}", ".endc"])
    session.run(name, body + "\n" + control)
    values = read_operating_point(session.folder / data)
    return {device: node_voltage(values, terminals["c"]) - node_voltage(values, terminals["e"])
            for kind, device, terminals in found if kind == "npn13g2"}
