# Generates doc/layout.png from build/gds/CELL.gds of every drawn cell (make layout-png).
import os

import pya

CELLS = os.environ.get("RENDER_CELLS", "xo_core ref_filter bandgap ldo").split()
FOLDER = os.environ.get("RENDER_FOLDER", "build/gds")
PNG = os.environ.get("RENDER_PNG", "doc/layout.png")
WIDTH = int(os.environ.get("RENDER_WIDTH", "1600"))
WINDOW = os.environ.get("RENDER_WINDOW", "")       # x1,y1,x2,y2 in um, for a close look
GAP = 15.0                                         # um between the cells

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

# SHEET
# The cells stand in one row, bottom-aligned, in the order given, at one scale.
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("sheet")
x = 0.0
for name in CELLS:
    path = os.path.join(FOLDER, name + ".gds")
    if not os.path.isfile(path):
        raise RuntimeError("%s is missing; run make layout first" % path)
    source = pya.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        raise RuntimeError("%s has no cell %s" % (path, name))
    copy = sheet.create_cell(name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    top.insert(pya.DCellInstArray(copy.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    print("render: %s at x = %.1f um, %.1f by %.1f um" % (name, x, box.width(), box.height()))
    x += box.width() + GAP

# PICTURE
view = pya.LayoutView()
view.show_layout(sheet, False)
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
view.select_cell(top.cell_index(), 0)
view.max_hier()
if WINDOW:
    box = pya.DBox(*[float(value) for value in WINDOW.split(",")])
else:
    box = top.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, box, False)
print("render: %s, %d by %d pixels" % (PNG, WIDTH, height))
