"""Drawn paths put into the core's netlists."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "inner_wires" / "core.spice"
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("inner_wires", ROOT / "scripts" / "inner_wires.py")
inner_wires = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(inner_wires)

from core_wires import InnerWire  # noqa: E402


def table():
    """Via stack, two capacitor paths and one switch wire a side, each with its own L and R."""
    rows = []
    for side in ("p", "n"):
        emitter, switch = f"emit{side}", f"sw0{side}"
        rows += [InnerWire("stack", emitter, f"{emitter}_stack", 1e-12, 0.5),
                 InnerWire("bank bit 0", f"{emitter}_stack", f"{emitter}_bank0", 12e-12, 0.2, ("cap_cmim", 3.4, 3.4), emitter),
                 InnerWire("varactor", f"{emitter}_stack", f"{emitter}_varactor", 4e-12, 0.02, ("cap_cmim", 16, 16), emitter),
                 InnerWire("switch", switch, f"{switch}_plate", 3e-12, 3.5, ("cap_cmim", 3.4, 3.4), switch)]
    return rows


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] in "XLRC"}


# Rewriting the netlist
def test_each_capacitor_hangs_off_its_own_path():
    print("two capacitors a side, one drawn the other way round, one sized in metres")
    found = elements(inner_wires.wire(CASE.read_text(), table()))
    assert found["X1"][:2] == ["emitp_bank0", "sw0p_plate"]
    assert found["X2"][:2] == ["sw0n_plate", "emitn_bank0"]
    assert found["X3"][:2] == ["emitp_varactor", "gatep"]
    assert found["X4"][:2] == ["emitn_varactor", "gaten"]


def test_each_path_is_an_inductor2_with_its_own_l_and_r():
    print("feed, node, L and R of every path")
    found = elements(inner_wires.wire(CASE.read_text(), table()))
    assert found["Xwire_emitn_stack"] == ["emitn", "emitn_stack", "inductor2", "l=1p", "r=0.5"]
    assert found["Xwire_emitp_bank0"] == ["emitp_stack", "emitp_bank0", "inductor2", "l=12p", "r=0.2"]
    assert found["Xwire_emitp_varactor"] == ["emitp_stack", "emitp_varactor", "inductor2", "l=4p", "r=0.02"]
    assert found["Xwire_sw0n_plate"] == ["sw0n", "sw0n_plate", "inductor2", "l=3p", "r=3.5"]
    assert sum(name.startswith("Xwire_") for name in found) == len(table())


def test_the_pair_the_switch_and_other_devices_stay():
    print("fixed capacitor, bottom-plate MIM of another size, switch, HBTs and wire capacitance")
    before, after = elements(CASE.read_text()), elements(inner_wires.wire(CASE.read_text(), table()))
    for name in ("X5", "X6", "X7", "Xqp", "Xqn", "Cw1", "Cw2"):
        assert after[name] == before[name]
    text = inner_wires.wire(CASE.read_text(), table())
    assert text.splitlines()[-1] == ".ends vco_core"
    assert text.splitlines()[2] == CASE.read_text().splitlines()[2]


def test_a_missing_device_fails():
    print("the emitn varactor capacitor left out")
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X4 "))
    with pytest.raises(inner_wires.WireError, match="16 x 16 um on emitn; found 0"):
        inner_wires.wire(text, table())


def test_a_device_found_twice_fails():
    print("a second 3.4 um capacitor on emitp")
    text = CASE.read_text().replace("X6 sw0p gnd cap_cmim l=3.4u w=2u", "X6 sw0p emitp cap_cmim l=3.4u w=3.4u")
    with pytest.raises(inner_wires.WireError, match=r"found 2 \(X1, X6\)"):
        inner_wires.wire(text, table())


def test_a_wired_netlist_is_not_wired_again():
    print("the rewritten case rewritten once more")
    with pytest.raises(inner_wires.WireError, match="already"):
        inner_wires.wire(inner_wires.wire(CASE.read_text(), table()), table())


def test_a_path_from_an_unknown_node_fails():
    print("a path fed from a node that nothing makes")
    rows = table() + [InnerWire("stray", "nowhere", "stray_end", 1e-12, 0.1)]
    with pytest.raises(inner_wires.WireError, match="nowhere"):
        inner_wires.wire(CASE.read_text(), rows)


def test_two_paths_to_one_terminal_fail():
    print("the bank bit 0 path twice on emitp")
    rows = table() + [InnerWire("again", "emitp_stack", "emitp_again", 1e-12, 0.1, ("cap_cmim", 3.4, 3.4), "emitp")]
    with pytest.raises(inner_wires.WireError, match="same terminal of X1"):
        inner_wires.wire(CASE.read_text(), rows)


def test_a_garbled_size_fails():
    print("a capacitor width that is no number")
    text = CASE.read_text().replace("X3 emitp gatep cap_cmim l=16u w=16u", "X3 emitp gatep cap_cmim l=16u w=abc")
    with pytest.raises(inner_wires.WireError, match="abc"):
        inner_wires.wire(text, table())


# Paths of the drawn core
def test_the_drawn_table_wires_the_plain_schematic():
    print("table of layout/vco_core.tcl on design/vco_core.spice")
    rows = inner_wires.inner_wires(inner_wires.read_variables(ROOT / "layout" / "vco_core.tcl"))
    found = elements(inner_wires.wire((ROOT / "design" / "vco_core.spice").read_text(), rows))
    assert found["Xb0p"][:2] == ["basep_bank0", "sw0p_plate"]
    assert found["Xb2n"][:2] == ["basen_bank2", "sw2n_plate"]
    assert found["Xcvn"][:2] == ["emitn_varactor", "gaten"]
    assert found["Xs1"][:3] == ["sw1p", "gate1", "sw1n"]
    assert found["Xcfix"][:2] == ["emitp_fixed", "emitn_fixed"]
    assert found["Xwire_sw1p_plate"][:2] == ["sw1p", "sw1p_plate"]
    assert found["Xwire_basen_bank1"][:2] == ["basen_jumper", "basen_bank1"]


def test_the_drawn_table_fails_on_a_core_without_one_of_its_devices():
    print("design/vco_core.spice without Xb1n")
    rows = inner_wires.inner_wires(inner_wires.read_variables(ROOT / "layout" / "vco_core.tcl"))
    text = "\n".join(line for line in (ROOT / "design" / "vco_core.spice").read_text().splitlines()
                     if not line.startswith("Xb1n "))
    with pytest.raises(inner_wires.WireError, match="2.66 x 2.66 um on basen"):
        inner_wires.wire(text, rows)
