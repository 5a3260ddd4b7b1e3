#!/usr/bin/env python3
# Picture of the routed sequencer

import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "flow", "results", "ihp-sg13g2", "ldo_seq", "base", "6_final.gds")
png = os.path.abspath(sys.argv[1]) if len(sys.argv) == 2 else os.path.join(root, "doc", "img", "ldo_seq_routed.png")
if "PDK_ROOT" not in os.environ:
    sys.exit("PDK_ROOT is not set")
if not os.path.isfile(gds):
    sys.exit(f"missing {gds}: run tclsh flow/ldo_seq.tcl first")

# Refuse a stream without vias
# A GDS merged with the wrong LEF paths loses its vias with only a warning.
layout = db.Layout()
layout.read(gds)
via1 = layout.find_layer(19, 0)
if via1 is None or layout.top_cell().begin_shapes_rec(via1).at_end():
    sys.exit(f"{gds} has no Via1 shapes")

# Draw with the kit's layer colours, 600 pixels wide
view = lay.LayoutView(True)
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 600, 600)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
