# Generates doc/layout.png from build/gds/xo_core.gds (make layout-png).
import os

import pya

GDS = os.environ.get("RENDER_GDS", "build/gds/xo_core.gds")
PNG = os.environ.get("RENDER_PNG", "doc/layout.png")
WIDTH = int(os.environ.get("RENDER_WIDTH", "1200"))
WINDOW = os.environ.get("RENDER_WINDOW", "")       # x1,y1,x2,y2 in um, for a close look

# layer, colour, dither pattern
STYLE = [
    ((31, 0), 0x80ff80, 9),      # NWell
    ((1, 0), 0x00c000, 5),       # Activ
    ((5, 0), 0xd00000, 5),       # GatPoly
    ((128, 0), 0xff8000, 5),     # PolyRes
    ((8, 0), 0x0000ff, 9),       # Metal1
    ((10, 0), 0xc000c0, 9),      # Metal2
    ((30, 0), 0x00a0a0, 9),      # Metal3
    ((50, 0), 0xa0a000, 9),      # Metal4
    ((67, 0), 0x808080, 13),     # Metal5
    ((36, 0), 0xff0000, 13),     # MIM
    ((126, 0), 0xffa0a0, 13),    # TopMetal1
    ((134, 0), 0xff6000, 13),    # TopMetal2
]

view = pya.LayoutView()
view.load_layout(GDS, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.max_hier()
if WINDOW:
    box = pya.DBox(*[float(value) for value in WINDOW.split(",")])
else:
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, box, False)
