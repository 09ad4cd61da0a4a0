import math
from pathlib import Path

import klayout.db as db

# LAYERS
DRAWN = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
    "mim": (36, 0),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25),
         "metal5": (67, 25), "topmetal1": (126, 25), "topmetal2": (134, 25)}
STACK = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
         "topvia1", "topmetal1", "topvia2", "topmetal2"]


class GeometryError(Exception):
    pass


class Core:
    """Connectivity of a drawn cell from its GDS: metals, vias, contacts, poly and the
    source-drain diffusion, with the nets named by their labels."""

    def __init__(self, path, cell=None, drawn=DRAWN, texts=TEXTS, stack=STACK):
        path = Path(path)
        if not path.is_file():
            raise GeometryError(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise GeometryError(f"{path} cannot be read: {error}") from None
        if cell is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                raise GeometryError(f"{path} has {len(tops)} top cells")
            self.top = tops[0]
        else:
            self.top = self.layout.cell(cell)
            if self.top is None:
                raise GeometryError(f"{path} has no cell {cell}")
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n.threads = 1
        self.layers = {}
        for name, (layer, datatype) in drawn.items():
            self.layers[name] = self.l2n.make_polygon_layer(self.layout.layer(layer, datatype), name)
        self.layers["sd"] = self.layers["activ"] - self.layers["poly"]
        self.layers["gate"] = self.layers["activ"] & self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")
        self.l2n.register(self.layers["gate"], "gate")
        for name in ["sd", "poly", "cont"] + stack:
            self.l2n.connect(self.layers[name])
        self.l2n.connect(self.layers["sd"], self.layers["cont"])
        self.l2n.connect(self.layers["poly"], self.layers["cont"])
        self.l2n.connect(self.layers["cont"], self.layers[stack[0]])
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for name, (layer, datatype) in texts.items():
            text = self.l2n.make_text_layer(self.layout.layer(layer, datatype), name + "_text")
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        if self.circuit is None:
            raise GeometryError(f"no netlist for {self.top.name}")

    def um(self, value):
        return value * self.dbu

    def net(self, name):
        net = self.circuit.net_by_name(name)
        if net is None:
            raise GeometryError(f"no net is labelled {name}")
        return net

    def probe(self, layer, x, y):
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        return net

    def shapes(self, net, layer):
        """The net's merged shapes on one layer, as a Region in database units."""
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def name_of(self, net):
        return net.name if net is not None and net.name else None

    def gate_names(self, net):
        """Names of the poly nets of every gate that borders the net's diffusion."""
        diffusion = self.shapes(net, "sd")
        if diffusion.is_empty():
            return set()
        gates = self.layers["gate"].interacting(diffusion.sized(2))
        names = set()
        for polygon in gates.each():
            box = polygon.bbox()
            centre = db.DPoint(self.um(box.center().x), self.um(box.center().y))
            names.add(self.name_of(self.l2n.probe_net(self.layers["poly"], centre)))
        return names

    def units(self):
        """Every square MIM of the most common size: centre, top-plate net, bottom-plate net."""
        boxes = []
        iterator = self.layout.begin_shapes(self.top, self.layout.layer(*DRAWN["mim"]))
        while not iterator.at_end():
            box = iterator.shape().bbox().transformed(iterator.trans())
            boxes.append(box)
            iterator.next()
        sizes = {}
        for box in boxes:
            if box.width() == box.height():
                sizes[box.width()] = sizes.get(box.width(), 0) + 1
        if not sizes:
            raise GeometryError("no square MIM unit")
        unit = max(sizes, key=sizes.get)
        found = []
        for box in boxes:
            if box.width() != unit or box.height() != unit:
                continue
            x, y = self.um(box.center().x), self.um(box.center().y)
            found.append((x, y, self.probe("topmetal1", x, y), self.probe("metal5", x, y)))
        return self.um(unit), found


def distance(first, second):
    return math.hypot(first[0] - second[0], first[1] - second[1])
