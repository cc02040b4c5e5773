# ------------------------------------------------------------------------------
# layout_png.py  Generates the PNG of a drawn cell's layout
# ------------------------------------------------------------------------------

"""Draws a GDS cell with the kit's KLayout layer colours.

    $PYTHON_EXE scripts/layout_png.py build/layout/apatite_core.gds doc/apatite_core_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 600

# Implants, markers and cuts only clutter a small picture.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:3])
