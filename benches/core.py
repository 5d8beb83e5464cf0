#!/usr/bin/env python3
"""Symmetry of the drawn core."""
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vcomeas.record import MeasurementError, check_log  # noqa: E402
from vcomeas.spice import Session, bench  # noqa: E402
from vcomeas.symmetry import FREQUENCY, capacitance_control, imbalance_pct, read_capacitances, worst_imbalance  # noqa: E402

# Operating point of the enabled core at the typical corner
RAIL = 2.2
BASE = 1.64
EMITTER = 0.74
VVAR = 1.18
SWITCH_NODES = 0.1
CODES = (0, 7)
TUNES = (0.2, 1.6)


def deck(code, tune, vband):
    """The core with its bias feeds at one band code and tune voltage."""
    gate = 0.45 * tune + 0.35 * VVAR
    band = [vband if code >> bit & 1 else 0.0 for bit in range(3)]
    lines = [
        "xcore rail basep basen emitp emitn gatep gaten well sw0p sw0n sw1p sw1n sw2p sw2n gate0 gate1 gate2 0 vco_core",
        f"vrail rail 0 dc {RAIL} ac 0",
        f"vbasep basep 0 dc {BASE} ac 0",
        f"vbasen basen 0 dc {BASE} ac 0",
        f"vemitp emitp 0 dc {EMITTER} ac 0",
        f"vemitn emitn 0 dc {EMITTER} ac 0",
        "",
        "* varactor gates and well, fed as by the bias network",
        f"vgate gatemid 0 dc {gate:.4f}",
        "xrgp gatemid gatep 0 rhigh w=0.5u l=37u",
        "xrgn gatemid gaten 0 rhigh w=0.5u l=37u",
        f"vvar vvar 0 dc {VVAR}",
        "xrwell vvar well 0 rppd w=0.5u l=20u",
        "",
        "* switch nodes and gates",
        f"vsw vsw 0 dc {SWITCH_NODES}",
    ]
    for bit in range(3):
        lines += [
            f"xr{bit}p sw{bit}p vsw 0 rppd w=0.5u l=20u",
            f"xr{bit}n sw{bit}n vsw 0 rppd w=0.5u l=20u",
            f"vb{bit} b{bit} 0 dc {band[bit]}",
            f"xrg{bit} b{bit} gate{bit} 0 rppd w=0.5u l=10u",
            f"xcg{bit} gate{bit} 0 cap_cmim w=11.5u l=11.5u",
        ]
    operating_point = ["op", "let emitter_current = i(vemitp)", 'echo "emitter_current = $&emitter_current"']
    return "\n".join(lines + ["", capacitance_control(first=operating_point)])


def run(session, name, body):
    """Write and run one deck on the extracted core; return its log text."""
    path = session.folder / f"{name}.sp"
    log = session.folder / f"{name}.log"
    path.write_text("\n".join([f"* {name} at {session.corner}", f".include {session.header}",
                               f".include {session.netlist}", body, ".end", ""]))
    session.runs += 1
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=session.folder, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    return check_log(log)


def main():
    session = Session()
    print(f"core symmetry at {session.corner}, {FREQUENCY / 1e9:g} GHz, band pins at {session.vband} V", flush=True)

    # Measure each condition
    conditions = {}
    for code in CODES:
        for tune in TUNES:
            name = f"core_code{code}_tune{tune:g}"
            log = run(session, name, deck(code, tune, session.vband))
            capacitances = read_capacitances(log)
            current = re.search(r"^emitter_current = (\S+)$", log, re.M)
            if not current:
                raise MeasurementError(f"{name}: no operating point printed")
            conditions[f"code {code}, tune {tune:g} V"] = capacitances
            value, pair = imbalance_pct(capacitances)
            print(f"code {code}, tune {tune:g} V: emitter current {float(current[1]) * 1e3:.2f} mA each, bases {capacitances['basep'] * 1e15:.3f} / "
                  f"{capacitances['basen'] * 1e15:.3f} fF, emitters {capacitances['emitp'] * 1e15:.3f} / "
                  f"{capacitances['emitn'] * 1e15:.3f} fF, worst {pair} {value:.4f}%", flush=True)

    # Report the worst
    value, condition, pair = worst_imbalance(conditions)
    print(f"worst: {pair} at {condition}")
    print(f"imbalance_pct = {value:.4f}")
    session.report()


if __name__ == "__main__":
    bench("core", main)
