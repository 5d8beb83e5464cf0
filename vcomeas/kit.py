"""Kit model headers for characterisation runs outside signoff."""
import os
import tomllib
from pathlib import Path

from .record import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vco122.limits.toml"
CONFIG = ROOT / "signoff" / "vco122.toml"


def configuration():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)


CELLS = configuration()["library"]["cells"]


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corners():
    """The locked corners by name."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(corner_name, vdd=None, temp=None):
    """Model sections, temperature and parameters of a corner, with supply or temperature replaced."""
    table = corners()
    if corner_name not in table:
        raise MeasurementError(f"no corner {corner_name} in {LIMITS}")
    corner = dict(table[corner_name])
    corner["vdd"] = corner["vdd"] if vdd is None else vdd
    corner["temp"] = corner["temp"] if temp is None else temp
    return corner_header(corner)


def corner_header(corner):
    """Model sections, temperature and parameters of any corner written as a [[corner]] table."""
    models = kit_root() / "models"
    process = corner["process"]
    passive = {"res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": corner.get("hbt", "typ")}
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passive['res']}",
        f".lib {models}/cornerCAP.lib cap_{passive['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{passive['hbt']}",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    spice = configuration().get("spice", {})
    if spice.get("options"):
        lines.append(f".option {spice['options']}")

    # Include the project's models, as signoff does
    for name in spice.get("include", []):
        path = ROOT / name
        if not path.is_file():
            raise MeasurementError(f"no model file {path}, which {CONFIG.name} includes")
        lines.append(f".include {path}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def cell_netlist(cell, extracted):
    """A cell's extracted netlist where signoff simulates one and extracted is set, else its schematic
    as the configuration names it."""
    entry = next((entry for entry in configuration().get("cell", []) if entry.get("name") == cell), {})
    key = "extracted" if extracted and entry.get("extracted") else "schematic"
    if entry.get(key):
        path = ROOT / entry[key]
        if not path.is_file():
            raise MeasurementError(f"no {key} netlist of {cell} at {path}; run make extracted wired")
        return path.read_text()
    return (ROOT / "design" / f"{cell}.spice").read_text()


def prepare(folder, corner_name, vdd=None, temp=None, extracted=False):
    """Write header.spice, cells.spice and .spiceinit into folder; return the environment for ngspice.

    With extracted set, the drawn cells come from their extracted netlists, as in signoff.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner_name, vdd, temp))
    (folder / "cells.spice").write_text("\n".join(cell_netlist(cell, extracted) for cell in CELLS)
                                        .replace(".include lines.spice", f".include {ROOT / 'design' / 'lines.spice'}"))
    osdi = sorted((kit_root() / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError(f"no OSDI models under {kit_root() / 'osdi'}")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + [f"osdi {path}" for path in osdi]) + "\n")
    corner = corners()[corner_name]
    vband = corner.get("params", {}).get("vband", 1.2)
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner_name,
            "SIGNOFF_VDD": str(corner["vdd"] if vdd is None else vdd), "SIGNOFF_VBAND": str(vband),
            "SIGNOFF_TEMP": str(corner["temp"] if temp is None else temp)}
