"""Tank legs added to the extracted core."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).resolve().parent / "cases" / "tank_legs" / "core.spice"
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("tank_legs", ROOT / "scripts" / "tank_legs.py")
tank_legs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tank_legs)

SHARED = (1e-12, 0.5)
LEGS = [("bank bit 0", 3.4, 12e-12, 0.2), ("varactor", 16.0, 4e-12, 0.02)]


def elements(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line and line[0] in "XLRC"}


# Rewriting the netlist
def test_each_tank_capacitor_hangs_off_its_own_leg():
    print("two capacitors a side, one drawn the other way round")
    found = elements(tank_legs.split(CASE.read_text(), SHARED, LEGS))
    assert found["X1"][:2] == ["emitp_bank0", "sw0p"]
    assert found["X2"][:2] == ["sw0n", "emitn_bank0"]
    assert found["X3"][:2] == ["emitp_varactor", "gatep"]
    assert found["X4"][:2] == ["emitn_varactor", "gaten"]
    assert found["Ltank_emitn"] == ["emitn", "emitn_stack", "1p"]
    assert found["Rtank_emitn"] == ["emitn_stack", "emitn_comb", "0.5"]
    assert found["Lleg_emitp_bank0"] == ["emitp_comb", "emitp_bank0_wire", "12p"]
    assert found["Rleg_emitp_varactor"] == ["emitp_varactor_wire", "emitp_varactor", "0.02"]


def test_the_pair_the_fixed_capacitor_and_other_nodes_stay():
    print("fixed capacitor, HBTs, wire capacitance and a bottom-plate MIM")
    before, after = elements(CASE.read_text()), elements(tank_legs.split(CASE.read_text(), SHARED, LEGS))
    for name in ("X5", "X6", "Xqp", "Xqn", "Cw1", "Cw2"):
        assert after[name] == before[name]
    assert tank_legs.split(CASE.read_text(), SHARED, LEGS).splitlines()[-1] == ".ends vco_core"


def test_a_missing_capacitor_fails():
    print("the emitn varactor capacitor left out")
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X4 "))
    with pytest.raises(tank_legs.LegError, match="16 um MIM on emitn"):
        tank_legs.split(text, SHARED, LEGS)


def test_a_second_capacitor_of_one_size_fails():
    print("two 3.4 um capacitors on emitp")
    text = CASE.read_text().replace("X6 sw0p gnd", "X6 sw0p emitp")
    with pytest.raises(tank_legs.LegError, match="found 2"):
        tank_legs.split(text, SHARED, LEGS)


def test_a_netlist_with_legs_is_not_split_again():
    print("the rewritten case rewritten once more")
    with pytest.raises(tank_legs.LegError, match="already"):
        tank_legs.split(tank_legs.split(CASE.read_text(), SHARED, LEGS), SHARED, LEGS)


# Legs of the drawn core
def test_the_drawn_legs_are_positive_and_grow_down_the_bank():
    print("shared wire and legs from layout/vco_core.tcl")
    variables = tank_legs.read_variables(ROOT / "layout" / "vco_core.tcl")
    (inductance, resistance), legs = tank_legs.tank_legs(variables)
    assert inductance > 0 and resistance > 0
    assert all(leg_inductance > 0 and leg_resistance > 0 for _, _, leg_inductance, leg_resistance in legs)
    bank = {name: leg_inductance for name, _, leg_inductance, _ in legs}
    assert bank["bank bit 0"] > bank["bank bit 1"] > bank["bank bit 2"]
    assert sorted(side for _, side, _, _ in legs) == sorted([*variables["bank_mim"], variables["varactor_mim"]])
