"""Layout picture"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
WIDTH, HEIGHT = 900, 580
LIMIT = 100 * 1024

# Layers left out of the picture: the kit cells' text and boundary marks
HIDDEN = {(63, 0), (189, 0), (189, 4)}

# Plates drawn as outlines, so that what lies under them shows: TopMetal1, Metal5, MIM
OUTLINED = {(126, 0), (67, 0), (36, 0)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    layout, picture = sys.argv[1:]

    # Load the layout with the kit's colours
    print(f"picture: drawing {layout}")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(str(KIT / "sg13g2.lyp"))
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        if source in HIDDEN:
            layer.visible = False
        if source in OUTLINED:
            layer.dither_pattern = 1
            layer.width = 2
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Write it and hold it to the size limit
    view.save_image(picture, WIDTH, HEIGHT)
    size = Path(picture).stat().st_size
    if size > LIMIT:
        sys.exit(f"picture: {picture} is {size} bytes, over {LIMIT}")
    print(f"picture: wrote {picture}, {size} bytes")


if __name__ == "__main__":
    main()
