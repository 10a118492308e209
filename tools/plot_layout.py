#!/usr/bin/env python3
"""Render a GDS layout to a small PNG: docs/gb_slice.png from build/layout/gb_slice.gds.

Usage: python3 tools/plot_layout.py IN.gds OUT.png [WIDTH_PX]
KLayout's LayoutView (the klayout module, installed by `make plot-deps`) draws every layer of
the top cell, flattened, with the kit's layer colours where the kit gives a .lyp file.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    gds, out = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
    if not os.path.isfile(gds):
        raise SystemExit(f"plot_layout.py: no layout {gds} (make layout)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech",
                       "klayout", "tech", "sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    bbox = view.active_cellview().cell.dbbox()
    if bbox.empty():
        raise SystemExit(f"plot_layout.py: {gds} has an empty top cell")
    height = max(200, int(width * bbox.height() / bbox.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(out, width, height, 0, 0, 0, db.DBox(), True)
    print(f"{out}: {width} x {height} px, {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main()
