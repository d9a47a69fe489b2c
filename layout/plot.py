"""Draws doc/plots/layout.png: the drawn divider front (build/gds/div2.gds and div23_dcvsl.gds, side
by side at one scale, with the kit's KLayout layer colours). Run with the klayout module of
$PYTHON_EXE after `make gds` (make plots does both):  $PYTHON_EXE layout/plot.py build/gds doc/plots/layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["div2", "div23_dcvsl"]
GAP_UM = 3.0
WIDTH_PX = 900


def main():
    gds_dir, png = sys.argv[1], sys.argv[2]
    front = db.Layout()
    front.dbu = 0.001
    top = front.create_cell("divider_front")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(os.path.join(gds_dir, f"{name}.gds"))
        cell = front.create_cell(name)
        cell.copy_tree(source.cell(name))          # sub-cells renamed where two files share a name
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    merged = png + ".gds"
    front.write(merged)
    view = lay.LayoutView()
    view.load_layout(merged, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH_PX * box.height() / box.width()) + 40
    view.save_image(png, WIDTH_PX, max(height, 200))
    os.remove(merged)
    print(f"{png}: {', '.join(CELLS)} ({box.width():.2f} x {box.height():.2f} um together)")


if __name__ == "__main__":
    main()
