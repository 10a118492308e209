#!/usr/bin/env python3
"""Layout plot of a drawn cell."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

args = sys.argv[1:]
px = 800
if "--px" in args:
    i = args.index("--px")
    px = int(args[i + 1])
    del args[i:i + 2]
if len(args) not in (3, 7):
    raise SystemExit("usage: plot_layout.py LAYOUT.gds CELL OUT.png [X0 Y0 X1 Y1, um] [--px WIDTH]")
gds, cell, out = args[:3]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
idx = view.load_layout(gds, True)
view.load_layer_props(lyp)
# li1 is near-white in the kit's colours: draw it in brown so that li wiring shows on white
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if props.source.startswith("67/20@"):
        props.fill_color = props.frame_color = 0xA0522D
        props.dither_pattern = 5
        view.set_layer_properties(it, props)
    it.next()
layout = view.cellview(idx).layout()
top = layout.cell(cell)
if top is None:
    sys.exit(f"no cell {cell} in {gds}")
view.select_cell(top.cell_index(), idx)
view.max_hier()
if len(args) >= 7:
    box = db.DBox(*(float(v) for v in args[3:7]))
else:
    box = top.dbbox()
py = max(1, round(px * box.height() / box.width()))
view.zoom_box(box)
view.save_image_with_options(out, px, py, 0, 0, 0, box, False)
print(f"wrote {out} ({px} x {py}) of {cell} window {box}")
