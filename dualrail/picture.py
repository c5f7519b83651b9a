import os
import sys

import pya

# pixels per um, the same for every cell, so that pictures compare by size
SCALE = 88
MARGIN = 0.25
LARGEST = 1200


def fail(message):
    sys.stderr.write(f"picture: {message}\n")
    sys.exit(1)


source = globals().get("gds")
target = globals().get("out")
if not source or not target:
    fail("run as klayout -zz -r dualrail/picture.py -rd gds=CELL.gds -rd out=CELL.png")
if not os.path.isfile(source):
    fail(f"{source}: no such GDS file")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(properties):
    fail(f"{properties}: no such layer properties file")

# top cell
layout = pya.Layout()
layout.read(source)
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{source}: {len(tops)} top cells, expected one")
top = tops[0]
box = top.dbbox()
if box.empty():
    fail(f"{source}: top cell {top.name} is empty")
box = box.enlarged(MARGIN, MARGIN)

# size
width = round(box.width() * SCALE)
height = round(box.height() * SCALE)
if max(width, height) > LARGEST:
    shrink = LARGEST / max(width, height)
    width, height = round(width * shrink), round(height * shrink)

# view
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(source, False)
view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
view.load_layer_props(properties)
view.max_hier()
view.zoom_box(box)

os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
view.save_image_with_options(target, width, height, 0, 1, 0, box, False)
