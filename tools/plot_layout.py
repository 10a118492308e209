#!/usr/bin/env python3
"""Render a drawn cell to a small PNG with the kit's layer colours (KLayout, no display).

Usage: $PYTHON_EXE tools/plot_layout.py LAYOUT.gds CELL OUT.png [HEIGHT_PX]
The GDS is the one signoff writes from the .mag (build/signoff/NAME/cells/CELL/layout.gds);
the plot shows every layer of the cell flattened, the kit's layer properties from
$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    gds, cell, out = sys.argv[1:4]
    height = int(sys.argv[4]) if len(sys.argv) > 4 else 900
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(gds, False)
    view.load_layer_props(lyp)
    layout = view.cellview(idx).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit("no cell %s in %s" % (cell, gds))
    view.select_cell(top.cell_index(), idx)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(0.3, 0.3))
    box = top.dbbox()
    width = int(height * box.width() / box.height()) + 1
    view.save_image(out, width, height)


if __name__ == "__main__":
    main()
