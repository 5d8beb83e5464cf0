"""Loop gain from a probe at a break."""
import math
import re
from dataclasses import dataclass

import numpy as np

from .record import MeasurementError, read_table

# Terminal order of the kit's devices
KIT_TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
    "npn13g2": ("c", "b", "e", "bn"),
    "rsil": ("1", "2", "bn"), "rppd": ("1", "2", "bn"), "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
}

SWEEP = "ac dec 20 1 100g"


@dataclass
class Margin:
    phase_deg: float
    crossing_hz: float


@dataclass
class Probe:
    """Names of the probe's elements and node inside one cell."""
    node: str
    voltage_source: str
    current_source: str


def insert_probe(text, cell, instance, terminal, name):
    """Break one terminal of an instance inside a cell's subcircuit and put a probe in series.

    The voltage source lifts the instance's side above the rest of the node by its AC value,
    and the current source injects into the rest of the node. Both have 0 V and 0 A at DC,
    so the operating point and the loading on both sides are those of the closed loop.
    """
    text = re.sub(r"\n\+", " ", text)
    blocks = list(re.finditer(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text, re.I | re.M | re.S))
    if len(blocks) != 1:
        raise MeasurementError(f"the netlist holds {len(blocks)} subcircuits named {cell}, not one")
    block = blocks[0]
    lines = block[0].split("\n")
    probe = Probe(f"probe_{name}", f"vprobe_{name}", f"iprobe_{name}")
    if re.search(rf"\b{probe.node}\b", block[0], re.I):
        raise MeasurementError(f"{cell} already holds a node {probe.node}")

    # find the instance and the position of its terminal
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise MeasurementError(f"{cell} holds {len(found)} instances named {instance}, not one")
    words = re.split(r"[;$]", lines[found[0]], maxsplit=1)[0].split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    model = words[plain[-1]].lower()
    terminals = _terminals(text, model)
    if terminal.lower() not in terminals:
        raise MeasurementError(f"{instance} ({model}) has no terminal {terminal}; it has {', '.join(terminals)}")
    nodes = plain[1:-1]
    if len(nodes) != len(terminals):
        raise MeasurementError(f"{instance} connects {len(nodes)} nodes to {model}, which has {len(terminals)} terminals")
    position = nodes[terminals.index(terminal.lower())]
    node = words[position]

    # rewire the terminal through the probe
    words[position] = probe.node
    lines[found[0]] = " ".join(words)
    lines[-1:-1] = [f"{probe.voltage_source} {probe.node} {node} dc 0 ac 1",
                    f"{probe.current_source} 0 {node} dc 0 ac 0"]
    return text[:block.start()] + "\n".join(lines) + text[block.end():], probe


def _terminals(text, model):
    """Terminals of a kit device, or the ports of a subcircuit in the netlist."""
    if model in KIT_TERMINALS:
        return KIT_TERMINALS[model]
    found = re.search(rf"^\.subckt\s+{re.escape(model)}\s+([^\n]*)", text, re.I | re.M)
    if not found:
        raise MeasurementError(f"the terminals of {model} are not known")
    return tuple(word.lower() for word in found[1].split() if "=" not in word)


def probe_control(path, probe, data, others=(), sweep=SWEEP):
    """The .control block that runs both injections; also the names of the two vectors it writes.

    path is the hierarchical name of the cell's instance in the testbench (xdut.xibias). The
    probe sits in every instance of the cell, so the other instances' voltage sources (others,
    their paths) are set to zero first and stay a plain wire.
    """
    node = f"v({path}.{probe.node})"
    current = f"i(v.{path}.{probe.voltage_source})"
    text = "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *[f"alter @v.{other}.{probe.voltage_source}[acmag]=0" for other in others],
        sweep,
        f"alter @v.{path}.{probe.voltage_source}[acmag]=0",
        f"alter @i.{path}.{probe.current_source}[acmag]=1",
        sweep,
        f"wrdata {data} ac1.{node} ac2.{current}",
        ".endc",
    ])
    return text, [f"ac1.{node}", f"ac2.{current}"]


def read_loop(path, names):
    """Frequency and loop gain from the record that probe_control writes."""
    frequency, (voltage, through) = read_ac(path, names)

    # take the probe current as flowing into the instance's side
    return frequency, loop_gain(voltage, -through)


def read_ac(path, names):
    """Complex vectors of an ngspice wrdata file of .ac results, by name, with their frequency."""
    def check_pairs(header):
        header = [word.lower() for word in header]
        if header[:1] != ["frequency"] or len(header) % 2 == 0 or header[1::2] != header[2::2]:
            raise MeasurementError(f"the .ac record {path} does not start with frequency and pairs of real "
                                   f"and imaginary columns")

    header, data = read_table(path, ".ac record", check_pairs)
    columns = [word.lower() for word in header[1:]]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"the .ac record {path} holds NaN or infinite values")
    vectors = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(columns[0::2])}
    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise MeasurementError(f"the .ac record {path} has no vector {', '.join(missing)}")
    return data[:, 0], [vectors[name.lower()] for name in names]


def loop_gain(probe_voltage, probe_current, injected_voltage=1.0, injected_current=1.0):
    """Return ratio from the two injections of one probe (Middlebrook's combination in Tian's form).

    probe_voltage is the instance side's voltage while the voltage source injects, probe_current
    the current from the rest of the node into the instance side while the current source injects.
    Then 1 / (1 + T) = probe_voltage / injected_voltage + probe_current / injected_current.
    """
    voltage = np.asarray(probe_voltage, dtype=complex)
    current = np.asarray(probe_current, dtype=complex)
    if voltage.shape != current.shape or voltage.ndim != 1 or voltage.size < 2:
        raise MeasurementError(f"the probe vectors have shapes {voltage.shape} and {current.shape}, "
                               f"not two equal vectors of two or more points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasurementError("the probe vectors hold NaN or infinite values")
    if injected_voltage == 0 or injected_current == 0:
        raise MeasurementError("an injection of zero gives no loop gain")
    inverse = voltage / injected_voltage + current / injected_current
    if np.any(inverse == 0):
        raise MeasurementError("the loop gain is infinite at some frequency")
    return 1 / inverse - 1


def _checked(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise MeasurementError(f"{frequency.size} frequencies for {loop.size} loop gains, not two or more of each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasurementError("the loop gain or its frequencies hold NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies are not positive and rising")
    if np.any(loop == 0):
        raise MeasurementError("the loop gain is zero at some frequency")
    return frequency, loop


def phase_deg(loop):
    """Unwrapped phase in degrees, its first point between -180 and 180."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360 * math.floor((phase[0] + 180) / 360)


def margin(frequency, loop):
    """Smallest phase margin over every unity-gain crossing, and the frequency of that crossing.

    The lowest frequency must lie below every pole, because the phase is counted from there.
    """
    frequency, loop = _checked(frequency, loop)
    level = np.log(np.abs(loop))
    phase = phase_deg(loop)

    # refuse a loop whose phase is not counted from negative feedback
    if level[0] > 0 and abs(phase[0]) > 90:
        raise MeasurementError(f"the loop gain is {abs(loop[0]):.3g} at {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: "
                               f"regenerative, or a pole lies below the sweep")

    # interpolate each crossing in log frequency
    found = []
    for index in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        crossing = math.exp(math.log(frequency[index]) + fraction * math.log(frequency[index + 1] / frequency[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append(Margin(180 - abs(angle), crossing))
    if not found:
        raise MeasurementError(f"the loop gain does not cross unity between {frequency[0]:.3g} and "
                               f"{frequency[-1]:.3g} Hz (from {abs(loop[0]):.3g} to {abs(loop[-1]):.3g})")
    return min(found, key=lambda result: result.phase_deg)


def peak_gain(frequency, loop):
    """Largest magnitude of a return ratio over the sweep."""
    frequency, loop = _checked(frequency, loop)
    return float(np.max(np.abs(loop)))


def smallest(margins):
    """Name and margin of the loop with the smallest phase margin."""
    if not margins:
        raise MeasurementError("no loop was measured")
    name = min(margins, key=lambda key: margins[key].phase_deg)
    return name, margins[name]
