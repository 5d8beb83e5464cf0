"""Finding the kit devices of the whole circuit by their testbench node names."""
from pathlib import Path

import pytest

from vcomeas.netlist import devices
from vcomeas.record import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


def test_devices_get_testbench_node_names():
    found = {name: (kind, terminals) for kind, name, terminals in devices(CASES / "cells.spice", CASES / "top.spice")}
    assert found["xa.xq1"] == ("npn13g2", {"c": "xdut.mid", "b": "tune", "e": "xdut.xa.e1", "bn": "0"})
    assert found["xa.xm1"] == ("sg13_lv_nmos", {"d": "xdut.mid", "g": "tune", "s": "0", "b": "0"})
    assert found["xb.xm2"] == ("sg13_lv_pmos", {"d": "xdut.mid", "g": "vcc", "s": "xdut.mid", "b": "xdut.mid"})
    assert found["xb.xq2"][1]["c"] == "vcc"
    assert len(found) == 4


def test_a_missing_top_fails():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        devices(CASES / "cells.spice", CASES / "cells.spice")
