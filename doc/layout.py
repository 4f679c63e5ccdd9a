#!/usr/bin/env python3
"""Picture of the drawn ota and cmfb side by side, from build/layout (run with $PYTHON_EXE)."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SPACING_UM = 10.0

# implant, marker and block layers hide the devices at this scale
HIDDEN = {(7, 0), (14, 0), (28, 0), (31, 0), (111, 0), (189, 4)}


def side_by_side(paths):
    layout = db.Layout()
    top = layout.create_cell("ota_cmfb")
    x = 0
    for path in paths:
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(SPACING_UM / layout.dbu)
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="*", default=["build/layout/ota.gds", "build/layout/cmfb.gds"])
    parser.add_argument("--out", default="doc/layout.png")
    parser.add_argument("--size", type=int, default=1000, help="longer side in pixels")
    arguments = parser.parse_args()

    combined = "build/layout/ota_cmfb.gds"
    layout = side_by_side(arguments.gds)
    layout.write(combined)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(combined, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    scale = arguments.size / max(box.width(), box.height())
    view.save_image(arguments.out, int(box.width() * scale), int(box.height() * scale))


if __name__ == "__main__":
    main()
