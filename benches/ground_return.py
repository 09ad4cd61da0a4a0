import math
import os
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db
import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_geometry import Core, GeometryError  # noqa: E402

PINS = ("xi", "xo")
BITS = range(6)
GROUND = "vss"
METALS = ["metal%d" % level for level in range(1, 8)]       # Magic's names in the kit's files
VIAS = ["via%d" % level for level in range(1, 7)]
SHOWN = dict(zip(METALS + VIAS, ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2",
                                 "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]))
# Grid cell of each metal in um. Halving every pitch raised no switch by more than 0.8%.
PITCH = {"metal1": 0.1, "metal2": 0.1, "metal3": 0.1, "metal4": 0.1, "metal5": 0.4, "metal6": 0.5, "metal7": 0.5}
# side of the square about the vss label that is held at 0 V
PIN_SIDE = 1.0
# Conjugate gradients stop at this residual current against the 1 A fed in, or fail.
TOLERANCE = 1e-10
ITERATIONS = 200
COARSEST = 300                 # multigrid levels down to this many nodes
DENSE = 1000
STRONG = 0.1                   # a branch joins two nodes above this share of their diagonals
SWEEPS = 2                     # damped Jacobi on each side of a coarse correction
DAMPING = 0.6

Switch = namedtuple("Switch", "name x y contacts")


class ReturnError(Exception):
    pass


# KIT FILES
def kit_file(name):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ReturnError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", "libs.tech", "magic", name)
    if not path.is_file():
        raise ReturnError("%s is missing" % path)
    return path


def read_layers(path):
    """GDS layer and datatype of each of Magic's input layers (MET1, VIA1, CONT...)."""
    layers = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if len(words) == 4 and words[0] == "calma" and words[2].isdigit() and words[3].isdigit():
            layers.setdefault(words[1], (int(words[2]), int(words[3])))
    names = (["DIFF", "POLY", "CONT", "NWELL", "MIM"]
             + ["MET%d" % level for level in range(1, 8)] + ["VIA%d" % level for level in range(1, 7)]
             + ["MET%dTXT" % level for level in range(1, 8)])
    missing = [name for name in names if name not in layers]
    if missing:
        raise ReturnError("%s gives no GDS layer for %s" % (path, ", ".join(missing)))
    return layers


def read_resistances(path):
    """Sheet resistance of each metal in ohm a square and of each via in ohm a cut, from
    the kit's Magic extraction rules: the typical variant and the high one (hrhc)."""
    variants = {"typical": {}, "high": {}}
    active = set()
    for line in Path(path).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            active = set("".join(words[1:]).split(","))
            continue
        if words[0] == "resist" and len(words) == 3 and "/" in words[1]:
            name = words[1].split("/")[1]
        elif words[0] == "contact" and len(words) == 3:
            name = words[1]
        else:
            continue
        if name not in METALS + VIAS:
            continue
        try:
            value = float(words[2]) / 1000.0    # milliohm
        except ValueError:
            raise ReturnError("%s gives '%s' for %s" % (path, words[2], name)) from None
        if "()" in active or "*" in active:
            variants["typical"][name] = value
        if "(hrhc)" in active or "*" in active:
            variants["high"][name] = value
    for variant, values in variants.items():
        missing = [name for name in METALS + VIAS if name not in values]
        if missing:
            raise ReturnError("%s gives no %s resistance for %s" % (path, variant, ", ".join(missing)))
    return variants


# DRAWN NETS
class Drawing(Core):
    """Connectivity of the drawn cell with the kit's own GDS layers, and the labels on
    every metal with their positions."""

    def __init__(self, gds, layers, cell=None):
        drawn = {"activ": layers["DIFF"], "poly": layers["POLY"], "cont": layers["CONT"],
                 "nwell": layers["NWELL"], "mim": layers["MIM"]}
        drawn.update({metal: layers["MET%d" % level] for level, metal in enumerate(METALS, 1)})
        drawn.update({via: layers["VIA%d" % level] for level, via in enumerate(VIAS, 1)})
        texts = {metal: layers["MET%dTXT" % level] for level, metal in enumerate(METALS, 1)}
        stack = [item for pair in zip(METALS, VIAS + [None]) for item in pair if item]
        try:
            super().__init__(gds, cell, drawn, texts, stack)
        except GeometryError as error:
            raise ReturnError(str(error)) from None
        self.labels = []
        for metal, number in texts.items():
            iterator = self.layout.begin_shapes(self.top, self.layout.layer(*number))
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    position = text.trans.disp.to_dtype(self.dbu)
                    self.labels.append((text.string, metal, position.x, position.y))
                iterator.next()
        self.diffusion = {}

    def shapes(self, net, layer, merged=True):
        region = self.l2n.shapes_of_net(net, self.layers[layer], True)
        return region.merged() if merged else region

    def pin(self, name):
        """The net of every label called name, and where those labels sit."""
        found = [(metal, x, y) for text, metal, x, y in self.labels if text == name]
        if not found:
            raise ReturnError("no metal label is called %s" % name)
        nets = set()
        for metal, x, y in found:
            net = self.probe(metal, x, y)
            if net is None:
                raise ReturnError("the %s label at (%.2f, %.2f) is not on %s" % (name, x, y, metal))
            nets.add(net.cluster_id)
        if len(nets) != 1:
            raise ReturnError("the %s labels sit on %d separate nets" % (name, len(nets)))
        return net, found

    def switches(self, ground):
        """Every NMOS whose gate is a code line and whose one side is on the ground net, as
        name, centre and the centres of its source contacts, grouped by drain net."""
        codes = {"code%d" % bit for bit in BITS}
        wells = self.layers["nwell"]
        gates = self.layers["gate"].not_interacting(wells)
        ground_contacts = self.shapes(ground, "cont")
        grouped = {}
        for polygon in gates.merged().each():
            box = polygon.bbox()
            centre = box.center().to_dtype(self.dbu)
            gate_net = self.name_of(self.probe("poly", centre.x, centre.y))
            if gate_net not in codes:
                continue
            sides = self.sides(box)
            if sides is None:
                raise ReturnError("the %s gate at (%.2f, %.2f) has no diffusion on two opposite sides"
                                  % (gate_net, centre.x, centre.y))
            grounded = [side for side in sides if side[0].cluster_id == ground.cluster_id]
            if len(grounded) != 1:
                continue
            source = grounded[0]
            drain = sides[1] if sides[0] is source else sides[0]
            entry = grouped.setdefault(drain[0].cluster_id, {"gate": set(), "drain": drain[0], "sources": [],
                                                             "boxes": []})
            entry["gate"].add(gate_net)
            entry["sources"].append(source[1])
            entry["boxes"].append(box)
        found = []
        for entry in grouped.values():
            if len(entry["gate"]) != 1:
                raise ReturnError("one drain net is switched by %s" % ", ".join(sorted(entry["gate"])))
            pin = self.pin_of(entry["drain"])
            region = db.Region()
            for source in entry["sources"]:
                region.insert(source)
            contacts = ground_contacts & region.merged()
            points = [polygon.bbox().center().to_dtype(self.dbu) for polygon in contacts.merged().each()]
            if not points:
                raise ReturnError("the %s switch on %s has no source contact" % (min(entry["gate"]), pin))
            bounds = db.Box()
            for box in entry["boxes"]:
                bounds += box
            middle = bounds.center().to_dtype(self.dbu)
            found.append(Switch("%s_%s" % (pin, entry["gate"].pop()), middle.x, middle.y,
                                [(point.x, point.y) for point in points]))
        return sorted(found, key=lambda switch: switch.name)

    def sides(self, box):
        """The diffusion net and polygon on each side of a gate, across the channel."""
        reach = 0.02
        low, high = box.p1.to_dtype(self.dbu), box.p2.to_dtype(self.dbu)
        middle = box.center().to_dtype(self.dbu)
        for first, second in (((low.x - reach, middle.y), (high.x + reach, middle.y)),
                              ((middle.x, low.y - reach), (middle.x, high.y + reach))):
            pair = []
            for x, y in (first, second):
                net = self.probe("sd", x, y)
                if net is None:
                    break
                if net.cluster_id not in self.diffusion:
                    self.diffusion[net.cluster_id] = self.shapes(net, "sd")
                touch = db.Region(db.DBox(x - 0.001, y - 0.001, x + 0.001, y + 0.001).to_itype(self.dbu))
                polygon = self.diffusion[net.cluster_id].interacting(touch)
                pair.append((net, next(iter(polygon.each()))))
            if len(pair) == 2:
                return pair
        return None

    def pin_of(self, net):
        """The pin on the top plates of the units whose bottom plates the net reaches."""
        plates = self.shapes(net, "metal5")
        names = set()
        for polygon in self.layers["mim"].interacting(plates).merged().each():
            centre = polygon.bbox().center().to_dtype(self.dbu)
            names.add(self.name_of(self.probe("metal6", centre.x, centre.y)))
        names.discard(None)
        if len(names) != 1:
            raise ReturnError("a switch drain reaches the units of %d pins (%s)"
                              % (len(names), ", ".join(sorted(names)) or "none"))
        return names.pop()


# RESISTOR GRID
def rectangles(region, dbu):
    """The region as non-overlapping boxes in um, and any non-rectangular pieces apart."""
    boxes, others = [], []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        item = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        if polygon.is_box():
            boxes.append(item)
        else:
            others.append((item, polygon.area() / box.area()))
    return boxes, others


def coverage(boxes, others, x0, y0, pitch, columns, rows):
    """Share of each grid cell that the boxes cover; a slanted piece counts as its bounding
    box thinned by its area ratio."""
    grid = numpy.zeros((rows, columns))
    for (x1, y1, x2, y2), share in [(box, 1.0) for box in boxes] + others:
        first_column = max(0, int(math.floor((x1 - x0) / pitch)))
        last_column = min(columns - 1, int(math.ceil((x2 - x0) / pitch)) - 1)
        first_row = max(0, int(math.floor((y1 - y0) / pitch)))
        last_row = min(rows - 1, int(math.ceil((y2 - y0) / pitch)) - 1)
        if last_column < first_column or last_row < first_row:
            continue
        edges_x = x0 + pitch * numpy.arange(first_column, last_column + 2)
        edges_y = y0 + pitch * numpy.arange(first_row, last_row + 2)
        span_x = numpy.clip(numpy.minimum(edges_x[1:], x2) - numpy.maximum(edges_x[:-1], x1), 0, None)
        span_y = numpy.clip(numpy.minimum(edges_y[1:], y2) - numpy.maximum(edges_y[:-1], y1), 0, None)
        grid[first_row:last_row + 1, first_column:last_column + 1] += share * numpy.outer(span_y, span_x) / pitch ** 2
    return numpy.minimum(grid, 1.0)


class Sheet:
    """One metal layer of the net on a square grid, a node for each covered cell."""

    def __init__(self, name, region, dbu, pitch, first_node):
        self.name, self.pitch = name, pitch
        bounds = region.bbox()
        self.x0 = math.floor(bounds.left * dbu / pitch) * pitch
        self.y0 = math.floor(bounds.bottom * dbu / pitch) * pitch
        self.columns = int(math.ceil((bounds.right * dbu - self.x0) / pitch)) + 1
        self.rows = int(math.ceil((bounds.top * dbu - self.y0) / pitch)) + 1
        boxes, others = rectangles(region, dbu)
        self.cover = coverage(boxes, others, self.x0, self.y0, pitch, self.columns, self.rows)
        # edge shares from cells straddling each shared edge
        self.across_x = coverage(boxes, others, self.x0 + pitch / 2, self.y0, pitch, self.columns - 1, self.rows)
        self.across_y = coverage(boxes, others, self.x0, self.y0 + pitch / 2, pitch, self.columns, self.rows - 1)
        self.node = numpy.full(self.cover.shape, -1, dtype=numpy.int64)
        occupied = self.cover > 1e-9
        self.count = int(occupied.sum())
        self.node[occupied] = numpy.arange(first_node, first_node + self.count)
        rows, columns = numpy.nonzero(occupied)
        self.cells = numpy.column_stack([rows, columns])
        self.centres = numpy.column_stack([self.x0 + (columns + 0.5) * pitch, self.y0 + (rows + 0.5) * pitch])

    def edges(self):
        """Node pairs with the share of a square between them, for both directions."""
        pairs = []
        for share, first, second in ((self.across_x, self.node[:, :-1], self.node[:, 1:]),
                                     (self.across_y, self.node[:-1, :], self.node[1:, :])):
            keep = (first >= 0) & (second >= 0) & (share > 1e-9)
            pairs.append((first[keep], second[keep], share[keep]))
        return tuple(numpy.concatenate(part) for part in zip(*pairs))

    def cell(self, x, y):
        column = int(math.floor((x - self.x0) / self.pitch))
        row = int(math.floor((y - self.y0) / self.pitch))
        if 0 <= row < self.rows and 0 <= column < self.columns:
            return self.node[row, column]
        return -1

    def nodes_in(self, x1, y1, x2, y2):
        first_column = max(0, int(math.floor((x1 - self.x0) / self.pitch)))
        last_column = min(self.columns - 1, int(math.floor((x2 - self.x0) / self.pitch)))
        first_row = max(0, int(math.floor((y1 - self.y0) / self.pitch)))
        last_row = min(self.rows - 1, int(math.floor((y2 - self.y0) / self.pitch)))
        block = self.node[first_row:last_row + 1, first_column:last_column + 1]
        return block[block >= 0]


class Network:
    """Resistor grid of one net: sheets for its metals and a conductance for each via cut."""

    def __init__(self, metals, cuts, dbu, pitches=None):
        pitches = dict(PITCH, **(pitches or {}))
        self.sheets = {}
        count = 0
        for name in METALS:
            region = metals.get(name)
            if region is None or region.is_empty():
                continue
            self.sheets[name] = Sheet(name, region, dbu, pitches[name], count)
            count += self.sheets[name].count
        self.count = count
        self.centres = numpy.concatenate([sheet.centres for sheet in self.sheets.values()] or [numpy.zeros((0, 2))])
        self.cells = numpy.concatenate([numpy.column_stack([numpy.full(sheet.count, level), sheet.cells])
                                        for level, sheet in enumerate(self.sheets.values())]
                                       or [numpy.zeros((0, 3), dtype=numpy.int64)])
        self.links = {}
        for level, via in enumerate(VIAS, 1):
            region = cuts.get(via)
            if region is None or region.is_empty():
                continue
            lower, upper = self.sheets.get(METALS[level - 1]), self.sheets.get(METALS[level])
            if lower is None or upper is None:
                raise ReturnError("%s cuts on the net lack metal on one side" % via)
            first, second = [], []
            for polygon in region.merged().each():
                centre = polygon.bbox().center().to_dtype(dbu)
                pair = (lower.cell(centre.x, centre.y), upper.cell(centre.x, centre.y))
                if min(pair) < 0:
                    raise ReturnError("the %s cut at (%.3f, %.3f) has no metal on the grid" % (via, centre.x, centre.y))
                first.append(pair[0])
                second.append(pair[1])
            self.links[via] = (numpy.array(first, dtype=numpy.int64), numpy.array(second, dtype=numpy.int64))

    def branches(self, resistances):
        """Every conductance of the grid as (layer, first node, second node, siemens)."""
        for name, sheet in self.sheets.items():
            first, second, share = sheet.edges()
            yield name, first, second, share / resistances[name]
        for via, (first, second) in self.links.items():
            yield via, first, second, numpy.full(len(first), 1.0 / resistances[via])

    def solve(self, resistances, grounded, injections):
        """Node voltages for each injection (a list of (node, ampere)), with the grounded
        nodes at 0 V. Parts of the net that reach the ground only through something other
        than metal carry no current and are left out; an injection into one of them fails."""
        first, second, conductance = (numpy.concatenate(part) for part in
                                      zip(*[branch[1:] for branch in self.branches(resistances)]))
        grounded = numpy.unique(numpy.asarray(grounded, dtype=numpy.int64))
        if grounded.size == 0:
            raise ReturnError("no grid node lies at the ground")
        component = components(self.count, first, second)
        reached = numpy.isin(component, component[grounded])
        free = reached.copy()
        free[grounded] = False
        index = numpy.full(self.count, -1, dtype=numpy.int64)
        index[free] = numpy.arange(int(free.sum()))
        right = numpy.zeros((len(injections), int(free.sum())))
        for column, injection in enumerate(injections):
            for node, current in injection:
                if not reached[node]:
                    raise ReturnError("an injection point reaches the ground through no metal path")
                if index[node] >= 0:
                    right[column, index[node]] += current

        # branches into a grounded node become each free node's conductance to ground
        ground = numpy.zeros(len(index))
        for near, far in ((first, second), (second, first)):
            leaving = free[near] & ~free[far]
            ground += numpy.bincount(near[leaving], conductance[leaving], len(index))
        keep = free[first] & free[second]
        matrix = Matrix(ground[free], index[first[keep]], index[second[keep]], conductance[keep])
        voltages = numpy.zeros((self.count, len(injections)))
        voltages[free] = conjugate_gradients(matrix, right, Multigrid(matrix, self.cells[free])).T
        return voltages

    def losses(self, resistances, voltages):
        """Power in each layer for one voltage solution, and the box that holds the
        branches carrying the larger half of that layer's power."""
        found = {}
        for name, first, second, conductance in self.branches(resistances):
            power = conductance * (voltages[first] - voltages[second]) ** 2
            total = float(power.sum())
            if total <= 0:
                continue
            order = numpy.argsort(power)[::-1]
            count = int(numpy.searchsorted(numpy.cumsum(power[order]), total / 2)) + 1
            centres = self.centres[first[order[:count]]]
            found[name] = (total, tuple(centres.min(axis=0)) + tuple(centres.max(axis=0)))
        return found


# SOLVER
def components(count, first, second):
    """Connected component of each node, named by its smallest node."""
    label = numpy.arange(count)
    for _ in range(ITERATIONS):
        low = numpy.minimum(label[first], label[second])
        hooked = label.copy()
        numpy.minimum.at(hooked, label[first], low)
        numpy.minimum.at(hooked, label[second], low)
        while True:
            jumped = hooked[hooked]
            if numpy.array_equal(jumped, hooked):
                break
            hooked = jumped
        if numpy.array_equal(hooked, label):
            return label
        label = hooked
    raise ReturnError("the grid's connectivity did not settle in %d rounds" % ITERATIONS)


class Matrix:
    """Node matrix of the free nodes: each one's conductance to ground, and each branch
    between two of them once. It acts on one row of voltages per injection."""

    def __init__(self, ground, first, second, conductance):
        self.ground, self.first, self.second, self.conductance = ground, first, second, conductance
        self.size = len(ground)
        self.diagonal = (ground + numpy.bincount(first, conductance, self.size)
                         + numpy.bincount(second, conductance, self.size))
        # Nodes run row by row, so most branches join neighbours in the numbering, and
        # slices serve them faster than gathers.
        adjacent = numpy.abs(first - second) == 1
        self.chain = numpy.bincount(numpy.minimum(first, second)[adjacent], conductance[adjacent],
                                    self.size)[:-1]
        self.others = (first[~adjacent], second[~adjacent], conductance[~adjacent])
        self.spread = {}

    def __call__(self, voltages):
        rows = len(voltages)
        result = self.ground * voltages
        flow = self.chain * (voltages[:, :-1] - voltages[:, 1:])
        result[:, :-1] += flow
        result[:, 1:] -= flow
        first, second, conductance = self.others
        if rows not in self.spread:
            offsets = self.size * numpy.arange(rows)[:, None]
            self.spread[rows] = ((first + offsets).ravel(), (second + offsets).ravel())
        into, out_of = self.spread[rows]
        flows = (conductance * (voltages[:, first] - voltages[:, second])).ravel()
        result += (numpy.bincount(into, flows, rows * self.size)
                   - numpy.bincount(out_of, flows, rows * self.size)).reshape(rows, self.size)
        return result

    def coarse(self, group, size):
        """The matrix of the groups, each group's nodes tied together."""
        apart = group[self.first] != group[self.second]
        low = numpy.minimum(group[self.first[apart]], group[self.second[apart]])
        high = numpy.maximum(group[self.first[apart]], group[self.second[apart]])
        pairs, joined = numpy.unique(low * size + high, return_inverse=True)
        return Matrix(numpy.bincount(group, self.ground, size), pairs // size, pairs % size,
                      numpy.bincount(joined.ravel(), self.conductance[apart], len(pairs)))

    def dense(self):
        matrix = numpy.diag(self.diagonal)
        numpy.add.at(matrix, (self.first, self.second), -self.conductance)
        numpy.add.at(matrix, (self.second, self.first), -self.conductance)
        return matrix


class Multigrid:
    """A W-cycle of aggregation multigrid. Each level joins the nodes of one sheet's 2 x 2
    cells that a strong branch connects; damped Jacobi smooths, and the coarsest level is
    solved outright."""

    def __init__(self, matrix, cells):
        self.levels = [(matrix, None)]
        while matrix.size > COARSEST:
            cells = numpy.column_stack([cells[:, 0], cells[:, 1] // 2, cells[:, 2] // 2])
            block = numpy.unique(cells, axis=0, return_inverse=True)[1].ravel()
            strong = matrix.conductance >= STRONG * numpy.sqrt(matrix.diagonal[matrix.first]
                                                               * matrix.diagonal[matrix.second])
            joined = strong & (block[matrix.first] == block[matrix.second])
            roots, group = numpy.unique(components(matrix.size, matrix.first[joined], matrix.second[joined]),
                                        return_inverse=True)
            if len(roots) > 0.95 * matrix.size:
                break
            cells = cells[roots]
            matrix = matrix.coarse(group.ravel(), len(roots))
            self.levels.append((matrix, group.ravel()))
        if matrix.size > DENSE:
            raise ReturnError("the coarsest grid keeps %d nodes" % matrix.size)
        self.inverse = invert(matrix.dense())

    def __call__(self, right, level=0):
        matrix = self.levels[level][0]
        if level == len(self.levels) - 1:
            return numpy.einsum("ij,kj->ki", self.inverse, right)      # no BLAS threads
        scale = DAMPING / matrix.diagonal
        voltages = scale * right
        for _ in range(SWEEPS - 1):
            voltages += scale * (right - matrix(voltages))
        coarse_matrix, group = self.levels[level + 1]
        residual = right - matrix(voltages)
        coarse = numpy.stack([numpy.bincount(group, row, coarse_matrix.size) for row in residual])
        correction = self(coarse, level + 1)
        if level + 2 < len(self.levels):
            correction += self(coarse - coarse_matrix(correction), level + 1)
        voltages += correction[:, group]
        for _ in range(SWEEPS):
            voltages += scale * (right - matrix(voltages))
        return voltages


def invert(matrix):
    """Gauss-Jordan inverse of a positive definite matrix. numpy.linalg would start the
    BLAS threads, which keep spinning on a shared machine."""
    size = len(matrix)
    augmented = numpy.hstack([matrix, numpy.eye(size)])
    for pivot in range(size):
        augmented[pivot] /= augmented[pivot, pivot]
        column = augmented[:, pivot].copy()
        column[pivot] = 0.0
        augmented -= numpy.multiply.outer(column, augmented[pivot])
    return augmented[:, size:]


def conjugate_gradients(matrix, right, preconditioner):
    """Voltages for each row of injected currents, stopped by count."""
    voltages = numpy.zeros_like(right)
    residual = right.copy()
    target = TOLERANCE * numpy.linalg.norm(right, axis=1)
    step = preconditioner(residual)
    direction = step.copy()
    product = numpy.sum(residual * step, axis=1)
    for _ in range(ITERATIONS):
        if numpy.all(numpy.linalg.norm(residual, axis=1) <= target):
            return voltages
        image = matrix(direction)
        curvature = numpy.sum(direction * image, axis=1)
        alpha = numpy.divide(product, curvature, out=numpy.zeros_like(product), where=curvature > 0)
        voltages += alpha[:, None] * direction
        residual -= alpha[:, None] * image
        step = preconditioner(residual)
        following = numpy.sum(residual * step, axis=1)
        beta = numpy.divide(following, product, out=numpy.zeros_like(product), where=product > 0)
        direction = step + beta[:, None] * direction
        product = following
    raise ReturnError("the solver did not converge in %d iterations" % ITERATIONS)


# MEASUREMENT
def return_resistance(network, resistances, grounded, switches):
    """Resistance from each switch's source contacts, fed 1 A in equal shares, to the ground:
    the mean of the contact nodes' voltages. Also the voltages, for the losses."""
    injections = []
    for switch in switches:
        nodes = [network.sheets["metal1"].cell(x, y) for x, y in switch.contacts]
        if min(nodes) < 0:
            raise ReturnError("a source contact of %s has no Metal1 over it" % switch.name)
        injections.append([(node, 1.0 / len(nodes)) for node in nodes])
    voltages = network.solve(resistances, grounded, injections)
    ohms = [float(sum(voltages[node, column] * current for node, current in injection))
            for column, injection in enumerate(injections)]
    return ohms, voltages


def worst(names, ohms):
    index = max(range(len(ohms)), key=lambda item: ohms[item])
    return names[index], ohms[index]


def measure(gds, expected=None, cell=None, pitches=None):
    """The ground return of every switch, in a dictionary of results."""
    layers = read_layers(kit_file("ihp-sg13g2-cifin.tech"))
    variants = read_resistances(kit_file("ihp-sg13g2-extract.tech"))
    drawing = Drawing(gds, layers, cell)
    ground, labels = drawing.pin(GROUND)
    switches = drawing.switches(ground)
    names = [switch.name for switch in switches]
    if expected is not None and sorted(names) != sorted(expected):
        raise ReturnError("found %d switches (%s), expected %d"
                          % (len(names), ", ".join(names) or "none", len(expected)))
    if not switches:
        raise ReturnError("no switch has its source on %s" % GROUND)
    if len(set(names)) != len(names):
        raise ReturnError("two switches share a name: %s" % ", ".join(names))

    metals = {name: drawing.shapes(ground, name) for name in METALS}
    cuts = {name: drawing.shapes(ground, name, merged=False) for name in VIAS}
    network = Network(metals, cuts, drawing.dbu, pitches)
    if "metal1" not in network.sheets:
        raise ReturnError("the %s net has no Metal1" % GROUND)
    grounded = []
    for metal, x, y in labels:
        half = PIN_SIDE / 2
        grounded += list(network.sheets[metal].nodes_in(x - half, y - half, x + half, y + half))
    if not grounded:
        raise ReturnError("no %s metal lies under its label" % GROUND)

    results = {"switches": switches, "nodes": network.count}
    for variant, resistances in variants.items():
        ohms, voltages = return_resistance(network, resistances, grounded, switches)
        results[variant] = ohms
        if variant == "typical":
            name, _ = worst(names, ohms)
            losses = network.losses(resistances, voltages[:, names.index(name)])
            results["losses"] = (name, losses)
    return results


def main(arguments):
    gds = arguments[1] if len(arguments) > 1 else "build/gds/xo_core.gds"
    expected = ["%s_code%d" % (pin, bit) for pin in PINS for bit in BITS]
    try:
        results = measure(gds, expected, cell="xo_core")
    except ReturnError as error:
        print("ground_return: %s" % error, file=sys.stderr)
        return 1
    switches = results["switches"]
    names = [switch.name for switch in switches]
    for switch, ohm in zip(switches, results["typical"]):
        print("switch %s at (%.2f, %.2f) um: %.3f ohm" % (switch.name, switch.x, switch.y, ohm))
    name, losses = results["losses"]
    total = sum(loss for loss, _ in losses.values())
    ranked = sorted(losses.items(), key=lambda item: -item[1][0])
    print("worst return %s lies in %s" % (name, ", ".join(
        "%s %.0f%%" % (SHOWN[layer], 100 * loss / total) for layer, (loss, _) in ranked if loss > 0.01 * total)))
    layer, (_, (x1, y1, x2, y2)) = ranked[0]
    print("half of its %s loss lies within x %.2f to %.2f, y %.2f to %.2f um" % (SHOWN[layer], x1, x2, y1, y2))
    print("grid of %d nodes" % results["nodes"])
    print("switches = %d" % len(switches))
    print("max_ohm = %.4f" % worst(names, results["typical"])[1])
    print("max_high_ohm = %.4f" % worst(names, results["high"])[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
