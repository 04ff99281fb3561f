import os
import sys

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png or not os.path.isfile(gds):
    sys.exit(f"layout_png: no layout at {gds!r}")
width = int(globals().get("width", 400))

# A window (x1,y1,x2,y2 in um of the top cell) gives a close view, which is not turned.
window = globals().get("window")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

# A tall cell is turned on its side, so the picture stays short.
box = top.dbbox()
if window:
    box = pya.DBox(*[float(value) for value in window.split(",")])
elif box.height() > 2 * box.width():
    turned = layout.create_cell(top.name + "_turned")
    turned.insert(pya.CellInstArray(top.cell_index(), pya.Trans(pya.Trans.R90, 0, 0)))
    top = turned
    box = top.dbbox()

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = top
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
if window:
    view.zoom_box(box)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

height = max(100, int(width * box.height() / box.width()))
view.save_image(png, width, height)
