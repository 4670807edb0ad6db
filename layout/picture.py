#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# picture.py    PNG of a drawn cell through KLayout
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, whose Python has the klayout module:
#   $PYTHON_EXE layout/picture.py build/layout/core.gds doc/layout-core.png
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP      = f"{PDK_ROOT}/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# routing metals and devices only; implants and markers hide the wiring
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (86, 20)}


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: picture.py CELL.gds OUT.png [width_px]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px")


if __name__ == "__main__":
    main()
