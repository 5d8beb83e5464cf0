#!/usr/bin/env python3
"""Symmetry of the drawn core."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas.record import MeasurementError  # noqa: E402
from vcomeas.spice import ROOT, Session, bench  # noqa: E402
from vcomeas.symmetry import FREQUENCY, capacitance_control, imbalance_pct, read_capacitances, worst_imbalance  # noqa: E402

# Operating point of the enabled core at the typical corner
RAIL = 2.2
BASE = 1.65
EMITTER = 0.76
EMITTER_CURRENT = 17e-3
VVAR = 1.19
SWITCH_NODES = 0.1
CODES = (0, 7)
TUNES = (0.2, 1.6)
TANK_PORTS = "gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2"


def deck(code, tune, vband):
    """The core on its bias network at one band code and tune voltage.

    The network sets the varactor gates to 0.45 TUNE + 0.35 vvar and the wells to vvar, and it
    holds its own decoupling, so the varactors and switches see what they see in the whole circuit.
    """
    lines = [
        f".include {ROOT / 'design' / 'corebias.spice'}",
        f"xcore rail basep basen emitp emitn {TANK_PORTS} 0 vco_core",
        f"xbias rail bmid bmid tail vvar vsw tune b2 b1 b0 {TANK_PORTS} 0 corebias",
        "",
        "* bases and rail held at their operating point, each driven in turn",
        f"vrail rail 0 dc {RAIL} ac 0",
        f"vbasep basep 0 dc {BASE} ac 0",
        f"vbasen basen 0 dc {BASE} ac 0",
        "",
        "* sink the tail's share from each emitter, as the whole circuit does",
        "* A fixed Vbe would drive several times that current at ff_hot. The 1 F capacitors hold",
        "* the far end of each emitter source at AC ground.",
        "vemitp emitp emitp_bias dc 0 ac 0",
        "vemitn emitn emitn_bias dc 0 ac 0",
        f"iemitp emitp_bias 0 dc {EMITTER_CURRENT}",
        f"iemitn emitn_bias 0 dc {EMITTER_CURRENT}",
        "cemitp emitp_bias 0 1",
        "cemitn emitn_bias 0 1",
        f"vbmid bmid 0 dc {BASE}",
        f"vtail tail 0 dc {EMITTER}",
        "",
        "* bias network inputs",
        f"vtune tune 0 dc {tune}",
        f"vvar vvar 0 dc {VVAR}",
        f"vsw vsw 0 dc {SWITCH_NODES}",
    ]
    lines += [f"vb{bit} b{bit} 0 dc {vband if code >> bit & 1 else 0.0}" for bit in range(3)]
    operating_point = ["op", "let emitter_current = i(vemitp)", 'echo "emitter_current = $&emitter_current"',
                       "let gate = v(gatep)", 'echo "gate_voltage = $&gate"']
    return "\n".join(lines + ["", capacitance_control(first=operating_point)])


def main():
    session = Session()
    # the core alone, without the whole circuit's top level
    session.top = None
    print(f"core symmetry at {session.corner}, {FREQUENCY / 1e9:g} GHz, band pins at {session.vband} V", flush=True)

    # Measure each condition
    conditions = {}
    for code in CODES:
        for tune in TUNES:
            name = f"core_code{code}_tune{tune:g}"
            log = session.run(name, deck(code, tune, session.vband))
            capacitances = read_capacitances(log)
            current = re.search(r"^emitter_current = (\S+)$", log, re.M)
            gate = re.search(r"^gate_voltage = (\S+)$", log, re.M)
            if not current or not gate:
                raise MeasurementError(f"{name}: no operating point printed")
            conditions[f"code {code}, tune {tune:g} V"] = capacitances
            value, pair = imbalance_pct(capacitances)
            print(f"code {code}, tune {tune:g} V: gates at {float(gate[1]):.3f} V, emitter current {float(current[1]) * 1e3:.2f} mA each, bases {capacitances['basep'] * 1e15:.3f} / "
                  f"{capacitances['basen'] * 1e15:.3f} fF, emitters {capacitances['emitp'] * 1e15:.3f} / "
                  f"{capacitances['emitn'] * 1e15:.3f} fF, worst {pair} {value:.4f}%", flush=True)

    # Report the worst
    value, condition, pair = worst_imbalance(conditions)
    print(f"worst: {pair} at {condition}")
    print(f"imbalance_pct = {value:.4f}")
    session.report()


if __name__ == "__main__":
    bench("core", main)
