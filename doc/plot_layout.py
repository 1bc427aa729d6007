#!/usr/bin/env python3
"""Plot the drawn array and, below it, its first two rows and columns eight times larger.

Run with KLayout's Python from the project's root after make build:
    $PYTHON_EXE doc/plot_layout.py [build/gds/hl_array.gds] [doc/hl_array_layout.png]
"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1200
MAGNIFICATION = 8
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)}


def figure(gds):
    layout = db.Layout()
    layout.read(str(gds))
    array = layout.cell("hl_array")
    if array is None:
        raise SystemExit(f"{gds} holds no cell hl_array")
    # mirrored pairs of rows and columns repeat at the smallest offset between cell origins
    origins = [instance.trans.disp for instance in array.each_inst()]
    pair_x = min(point.x for point in origins if point.x > 0)
    pair_y = min(point.y for point in origins if point.y > 0)
    corner = db.Box(0, 0, pair_x, pair_y)
    detail = layout.cell(layout.clip(array.cell_index(), corner))

    page = layout.create_cell("figure")
    page.insert(db.CellInstArray(array.cell_index(), db.Trans()))
    below = array.bbox().bottom - 2000 - corner.height() * MAGNIFICATION
    page.insert(db.CellInstArray(detail.cell_index(), db.ICplxTrans(MAGNIFICATION, 0, False, 0, below)))
    return layout, page


def render(layout, page, target):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "figure.gds"
        layout.write(str(path))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(path), True)
        view.active_cellview().cell_name = page.name
        view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        for node in view.each_layer():
            node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.max_hier()
        box = page.dbbox()
        height_px = round(WIDTH_PX * box.height() / box.width())
        view.save_image_with_options(str(target), WIDTH_PX, height_px, 0, 0, 0, box.enlarged(1, 1), False)


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hl_array.gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/hl_array_layout.png")
    render(*figure(gds), target)
