"""Headers and cell netlists for runs outside signoff."""
import pytest

from vcomeas import kit
from vcomeas.record import MeasurementError


def with_configuration(monkeypatch, cells=(), include=()):
    settings = {"library": {"cells": ["vco_core"]}, "cell": list(cells), "spice": {"options": "rshunt=1e12"}}
    if include:
        settings["spice"]["include"] = list(include)
    monkeypatch.setattr(kit, "configuration", lambda: settings)


def test_the_header_includes_the_configured_models(monkeypatch):
    print("one model file named in [spice] include")
    with_configuration(monkeypatch, include=["design/inductor2.spice"])
    header = kit.header("tt")
    assert f".include {kit.ROOT / 'design' / 'inductor2.spice'}" in header
    assert ".option rshunt=1e12" in header


def test_a_missing_model_file_fails(monkeypatch):
    print("[spice] include names a file that is not there")
    with_configuration(monkeypatch, include=["design/no_such_model.spice"])
    with pytest.raises(MeasurementError, match="no_such_model"):
        kit.header("tt")


def test_a_cell_takes_its_configured_schematic_and_extraction(monkeypatch, tmp_path):
    print("vco_core with its own schematic and extraction, both present")
    schematic, extracted = tmp_path / "schematic.spice", tmp_path / "extracted.spice"
    schematic.write_text("* wired schematic\n")
    extracted.write_text("* wired extraction\n")
    with_configuration(monkeypatch, cells=[{"name": "vco_core", "schematic": str(schematic), "extracted": str(extracted)}])
    assert kit.cell_netlist("vco_core", extracted=False) == "* wired schematic\n"
    assert kit.cell_netlist("vco_core", extracted=True) == "* wired extraction\n"
    assert kit.cell_netlist("vbias", extracted=True) == (kit.ROOT / "design" / "vbias.spice").read_text()


def test_a_missing_wired_netlist_fails(monkeypatch, tmp_path):
    print("vco_core's extraction not built")
    with_configuration(monkeypatch, cells=[{"name": "vco_core", "extracted": str(tmp_path / "absent.spice")}])
    with pytest.raises(MeasurementError, match="make extracted wired"):
        kit.cell_netlist("vco_core", extracted=True)
