"""Kit PCell to GDS"""
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: kit_pcell.py OUTPUT.gds CELL PCELL [NAME=VALUE ...]")
    output, cell_name, pcell = sys.argv[1:4]
    parameters = dict(argument.split("=", 1) for argument in sys.argv[4:])

    # Load the kit's PCell library
    sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    # Draw one variant and flatten it into a cell of the given name
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        sys.exit(f"kit_pcell: the kit has no PCell {pcell}")
    top = layout.create_cell(cell_name)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(output)
    print(f"kit_pcell: {pcell} {' '.join(sys.argv[4:])} as {cell_name}, box {top.dbbox()} um, in {output}")


if __name__ == "__main__":
    main()
