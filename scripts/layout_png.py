import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=1600)
arguments = parser.parse_args()

properties = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
for path in (arguments.gds, properties):
    if not os.path.isfile(path):
        sys.exit(f"layout_png: no file {path}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(arguments.gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
layout = view.cellview(0).layout()
box = view.cellview(0).cell.bbox()
if box.empty():
    sys.exit(f"layout_png: {arguments.gds} holds an empty top cell")
height = max(1, round(arguments.width * box.height() / box.width()))
view.save_image(arguments.png, arguments.width, height)
if not os.path.isfile(arguments.png) or os.path.getsize(arguments.png) == 0:
    sys.exit(f"layout_png: no image written to {arguments.png}")
print(f"layout_png: {arguments.png}, {arguments.width} x {height} px, {box.width() * layout.dbu:.1f} x {box.height() * layout.dbu:.1f} um")
