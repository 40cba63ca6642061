# The layout's picture: the whole cell above, its left 450 um (the trim and the row's start) below.
#   klayout -zz -r doc/layout_png.py -rd gds=build/layout/ratio_array.gds -rd png=doc/ratio_array_layout.png
import os
import pya

W = 1600
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().cell.dbbox()
parts = []
for window in (box, pya.DBox(box.left, box.bottom, box.left + 450, box.top)):
    height = int(W * window.height() / window.width())
    view.zoom_box(window)
    parts.append(view.get_pixels(W, height))
whole = pya.PixelBuffer(W, sum(part.height() for part in parts) + 8)
whole.fill(0xffffffff)
top = 0
for part in parts:
    for y in range(part.height()):
        for x in range(W):
            whole.set_pixel(x, top + y, part.pixel(x, y))
    top += part.height() + 8
whole.write_png(png)
