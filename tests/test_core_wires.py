"""Port wires of the drawn core."""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("core_wires", ROOT / "scripts" / "core_wires.py")
core_wires = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_wires)


def strip(length, width=2.0, thickness=0.49, start=0.0, across=(0.0, 0.0), fraction=1.0):
    return core_wires.Segment("x", start, start + length, across, width, thickness, fraction, 0.0)


# Partial inductance
def test_a_long_strip_matches_the_bar_formula():
    print("100 um by 2 um by 0.49 um against 2l(ln(2l/(w+t)) + 0.5 + 0.2235(w+t)/l)")
    length, width, thickness = 100e-6, 2e-6, 0.49e-6
    bar = 2e-7 * length * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)
    inductance, _ = core_wires.lumped([strip(100.0)])
    assert inductance == pytest.approx(bar, rel=0.01)


def test_two_halves_of_a_strip_make_the_whole():
    print("two abutting halves against one strip")
    whole, _ = core_wires.lumped([strip(40.0)])
    halves, _ = core_wires.lumped([strip(20.0), strip(20.0, start=20.0)])
    assert halves == pytest.approx(whole, rel=1e-6)


def test_opposed_currents_cancel_and_equal_ones_add():
    print("two parallel strips 5 um apart, same and opposite current")
    same, _ = core_wires.lumped([strip(30.0, fraction=0.5), strip(30.0, across=(5.0, 0.0), fraction=0.5)])
    opposed, _ = core_wires.lumped([strip(30.0), strip(30.0, across=(5.0, 0.0), fraction=-1.0)])
    alone, _ = core_wires.lumped([strip(30.0)])
    assert alone / 4 < same < alone
    assert opposed < 2 * alone


# Currents along a tapped wire
def test_a_line_with_four_equal_taps_carries_falling_current():
    print("feed at 0, taps at 1, 2, 3, 4")
    segments = core_wires.fed_line("x", (0.0, 0.0), 0.0, [(place, 0.25) for place in (1.0, 2.0, 3.0, 4.0)], 1.0, "metal2")
    assert [segment.fraction for segment in segments] == pytest.approx([1.0, 0.75, 0.5, 0.25])
    _, resistance = core_wires.lumped(segments)
    assert resistance == pytest.approx(0.088 * (1 + 0.5625 + 0.25 + 0.0625))


def test_a_line_fed_in_the_middle_runs_both_ways():
    print("feed at 0, taps at -3 and +3")
    segments = core_wires.fed_line("y", (0.0, 0.0), 0.0, [(-3.0, 0.5), (3.0, 0.5)], 1.0, "metal3")
    assert [segment.fraction for segment in segments] == pytest.approx([-0.5, 0.5])


# Cut arrays
def test_cut_counts_follow_the_drawn_arrays():
    print("via arrays as Magic draws them")
    assert core_wires.cut_count("via1", 1.6, 0.64) == 8
    assert core_wires.cut_count("via3", 1.75, 1.455) == 12
    assert core_wires.cut_count("topvia1", 3.0, 3.0) == 9


def test_a_via_area_with_no_cut_fails():
    print("a via area too small for one cut")
    with pytest.raises(SystemExit):
        core_wires.cut_count("topvia1", 0.5, 0.5)


# Reading the layout script
def test_the_layout_script_gives_every_variable():
    print("variables of layout/vco_core.tcl")
    variables = core_wires.read_variables(ROOT / "layout" / "vco_core.tcl")
    assert len(variables["bank_mim"]) == 3
    assert variables["npn_per_side"] % variables["npn_columns"] == 0


def test_a_missing_variable_fails(tmp_path):
    print("a layout script without via_pad")
    text = (ROOT / "layout" / "vco_core.tcl").read_text()
    path = tmp_path / "layout.tcl"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("set via_pad ")))
    with pytest.raises(SystemExit, match="via_pad"):
        core_wires.read_variables(path)


# Paths inside the core
def test_a_bank_wire_is_mostly_its_via_cuts():
    print("bank bit 2: three via levels of 28 cuts of 9 ohm, then about 0.5 ohm of metal")
    variables = core_wires.read_variables(ROOT / "layout" / "vco_core.tcl")
    assert core_wires.cut_count("via2", variables["via_pad"] - 0.1, variables["bank_strap_height"] - 0.1) == 28
    inductance, resistance = core_wires.bank_wire(variables, 2)
    assert 1.2 < resistance < 1.7
    assert 1e-12 < inductance < 10e-12


def test_the_table_holds_every_drawn_path_on_both_sides():
    print("emitter stack, varactor and fixed capacitor paths, base jumper, three bank paths and three switch wires a side")
    variables = core_wires.read_variables(ROOT / "layout" / "vco_core.tcl")
    table = core_wires.inner_wires(variables)
    assert len(table) == 20
    for side in ("p", "n"):
        rows = [row for row in table if row.feed.startswith((f"emit{side}", f"base{side}")) or row.feed.endswith(side)]
        assert len(rows) == 10
        assert sorted(row.device[1] for row in rows if row.device and row.net == f"emit{side}") == \
            sorted([variables["fixed_mim"], variables["varactor_mim"]])
        assert [row.device[1] for row in rows if row.device and row.net == f"base{side}"] == variables["bank_mim"]
        assert [row.device[1] for row in rows if row.device and row.net.startswith("sw")] == variables["bank_mim"]
    assert all(row.inductance > 0 and row.resistance > 0 for row in table)
    assert len({row.node for row in table}) == len(table)


def test_capacitor_paths_grow_down_the_bank():
    print("own path to bank bits 2, 1, 0 from the base jumper")
    variables = core_wires.read_variables(ROOT / "layout" / "vco_core.tcl")
    paths = {row.node: row.inductance for row in core_wires.inner_wires(variables)}
    assert paths["basep_bank0"] > paths["basep_bank1"] > paths["basep_bank2"] > 0
    assert paths["basen_bank0"] == paths["basep_bank0"]
