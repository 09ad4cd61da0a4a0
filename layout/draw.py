import os

import pya

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "ThickGateOx": (44, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {   # cut above each layer: name, size, pad below, pad above
    "Metal1": ("Via1", 0.19, 0.3, 0.38),          # pads at the minimum areas
    "Metal2": ("Via2", 0.19, 0.38, 0.38),
    "Metal3": ("Via3", 0.19, 0.38, 0.38),
    "Metal4": ("Via4", 0.19, 0.38, 0.38),
    "Metal5": ("TopVia1", 0.42, 0.62, 1.64),
    "TopMetal1": ("TopVia2", 0.9, 1.9, 2.0),
}
CUT_SPACE = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42, "TopVia2": 1.06}


def um(value):
    return "%gu" % value


class Canvas:
    """One top cell drawn in um, with the kit's PCells placed as instances."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, name, x1, x2, y, width=0.3):
        self.box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, name, x, y1, y2, width=0.3):
        self.box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, x, y, lower, upper):
        """One cut a level from lower to upper, each with its minimum pads."""
        for name in STACK[STACK.index(lower):STACK.index(upper)]:
            cut, size, below, above = CUTS[name]
            self.square(name, x, y, below)
            self.square(cut, x, y, size)
            self.square(STACK[STACK.index(name) + 1], x, y, above)

    def via_array(self, x1, y1, x2, y2, lower, upper):
        """As many cuts a level as fit in the box, for straps that carry current."""
        for name in STACK[STACK.index(lower):STACK.index(upper)]:
            cut, size, below, above = CUTS[name]
            enclosure = (max(below, above) - size) / 2
            pitch = size + CUT_SPACE[cut]
            self.box(name, x1, y1, x2, y2)
            self.box(STACK[STACK.index(name) + 1], x1, y1, x2, y2)
            columns = max(1, int((x2 - x1 - 2 * enclosure - size) / pitch) + 1)
            rows = max(1, int((y2 - y1 - 2 * enclosure - size) / pitch) + 1)
            left = (x1 + x2) / 2 - (columns - 1) * pitch / 2
            bottom = (y1 + y2) / 2 - (rows - 1) * pitch / 2
            for column in range(columns):
                for row in range(rows):
                    self.square(cut, left + column * pitch, bottom + row * pitch, size)

    def label(self, name, x, y, text):
        self.cell.shapes(self.layout.layer(*TEXT[name])).insert(pya.DText(text, x, y))

    def pcell(self, name, x, y, rotation=0, mirror=False, **params):
        """A kit PCell (library SG13_dev) with its parameters as strings such as '2u'."""
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise ValueError("the kit has no PCell %s" % name)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, x, y)))
        return cell

    def bounds(self, cell):
        return cell.dbbox()

    def area(self):
        box = self.cell.dbbox()
        return box.width(), box.height(), box.width() * box.height()

    def write(self, folder="build/gds"):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path)
        width, height, area = self.area()
        print("%s: %.2f by %.2f um, %.0f um2" % (self.name, width, height, area))
        return path


class Mos:
    """A kit MOS (nmos, pmos, nmosHV, pmosHV) with its gates strapped in poly on one
    side, offset from the active edge by strap, and its fingers listed. Every one of
    these PCells puts its strips at l + 0.38 um pitch from x + 0.15."""

    def __init__(self, canvas, kind, x, y, size, gate_side, strap=0.33):
        width, length, fingers = size
        canvas.pcell(kind, x, y, w=um(width), l=um(length), ng=fingers)
        self.canvas = canvas
        self.x, self.y = x, y
        self.finger = width / fingers
        self.pitch = length + 0.38
        self.strips = [x + 0.15 + i * self.pitch for i in range(fingers + 1)]
        self.gates = [x + 0.34 + length / 2 + i * self.pitch for i in range(fingers)]
        self.right = x + 0.3 + fingers * self.pitch
        if gate_side == "below":
            self.gate_y = y - strap
        else:
            self.gate_y = y + self.finger + strap
        canvas.box("GatPoly", self.gates[0] - 0.15, self.gate_y - 0.15, self.gates[-1] + 0.15, self.gate_y + 0.15)
        for gate in self.gates:
            canvas.square("Cont", gate, self.gate_y, 0.16)
        canvas.box("Metal1", self.gates[0] - 0.15, self.gate_y - 0.13, self.gates[-1] + 0.15, self.gate_y + 0.13)

    def tap(self, strips, y):
        """Via1 on each listed strip at height y above the device's origin."""
        for strip in strips:
            self.canvas.box("Metal1", strip - 0.105, self.y + y - 0.145, strip + 0.105, self.y + y + 0.145)
            self.canvas.square("Via1", strip, self.y + y, 0.19)

    def gate_via(self, x, upper, reach=0.45):
        """Gate strap carried out in Metal1 by reach, then a via up; gives the via's y."""
        y = self.gate_y - reach if self.gate_y < self.y else self.gate_y + reach
        self.canvas.vwire("Metal1", x, self.gate_y, y, 0.3)
        self.canvas.via(x, y, "Metal1", upper)
        return y

    def taps(self, strips, low, high):
        """A column of Via1 on each listed strip, from height low to high."""
        count = int((high - low) / 0.45) + 1
        for strip in strips:
            self.canvas.box("Metal1", strip - 0.105, self.y + low - 0.145, strip + 0.105, self.y + high + 0.145)
            for step in range(count):
                self.canvas.square("Via1", strip, self.y + low + step * (high - low) / max(count - 1, 1), 0.19)

    def extend(self, strips, y):
        """Metal1 strips carried past the active edge to height y."""
        for strip in strips:
            self.canvas.box("Metal1", strip - 0.08, self.y + self.finger / 2, strip + 0.08, y)
