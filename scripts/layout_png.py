#!/usr/bin/env python3
# Layout picture of a drawn cell

import os
import subprocess
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) not in (2, 3):
    sys.exit("usage: layout_png.py CELL [PNG]")
cell = sys.argv[1]
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
png = os.path.abspath(sys.argv[2]) if len(sys.argv) == 3 else os.path.join(root, "doc", "img", f"layout_{cell}.png")
if "PDK_ROOT" not in os.environ:
    sys.exit("PDK_ROOT is not set")
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech")
folder = os.path.join(root, "build", "layout", cell)
if not os.path.isfile(os.path.join(folder, f"{cell}.mag")):
    sys.exit(f"missing {folder}/{cell}.mag: run make layout first")

with tempfile.TemporaryDirectory() as scratch:
    # Write the GDS with Magic, from the folder that holds the generated devices
    gds = os.path.join(scratch, f"{cell}.gds")
    script = os.path.join(scratch, "gds.tcl")
    with open(script, "w") as handle:
        handle.write(f"load {cell}\ngds write {gds}\nquit -noprompt\n")
    print(f"writing {cell}.gds with Magic")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    os.path.join(kit, "magic", "ihp-sg13g2.magicrc"), script],
                   cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, check=True)

    # Draw with the kit's layer colours, 900 pixels wide
    view = lay.LayoutView(True)
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()

    # Outline the metal fill blocks in grey, since the kit's colour barely shows on white
    for layer in view.each_layer():
        if layer.source.startswith("160/0"):
            layer.frame_color = 0x707070
            layer.fill_color = 0x707070
            layer.dither_pattern = 1
            layer.line_style = 2

    # Keep the top cell's port labels only
    layout = view.active_cellview().layout()
    top = view.active_cellview().cell
    for child in layout.each_cell():
        if child.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                shapes = child.shapes(layer)
                for text in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(text)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 900
    height = max(200, int(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)

print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
