import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path
from unittest import mock

import klayout.db as db
import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ground_return  # noqa: E402
from ground_return import Network, ReturnError, Switch  # noqa: E402

DBU = 0.001


def region(*boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.DBox(*box).to_itype(DBU))
    return shapes


def resistance(resistances, metals, cuts, contacts, ground):
    """Resistance from contacts on Metal1, fed in equal shares, to the nodes of one
    layer's box held at 0 V."""
    network = Network(metals, cuts, DBU)
    layer, x1, y1, x2, y2 = ground
    grounded = network.sheets[layer].nodes_in(x1, y1, x2, y2)
    ohms, _ = ground_return.return_resistance(network, resistances, grounded, [Switch("a", 0, 0, contacts)])
    return ohms[0]


class Canvas:
    """A small drawn cell on the kit's GDS layers, with switches as the core draws them."""

    def __init__(self, layers):
        self.numbers = layers
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell("xo_core")

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*self.numbers[name])).insert(db.DBox(x1, y1, x2, y2).to_itype(DBU))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, name, x, y, text):
        self.cell.shapes(self.layout.layer(*self.numbers[name])).insert(db.DText(text, x, y).to_itype(DBU))

    def switch(self, x, pin, code, bottom):
        """An NMOS with its gate on code, its source strip 0.3 um wide down to bottom, and
        its drain up to the bottom plate of a unit whose top plate is pin."""
        self.box("DIFF", x, 0.0, x + 1.0, 2.0)
        self.box("POLY", x + 0.4, -0.3, x + 0.6, 2.7)
        for y in (0.5, 1.5):
            self.square("CONT", x + 0.2, y, 0.16)
            self.square("CONT", x + 0.8, y, 0.16)
        self.box("MET1", x + 0.05, bottom, x + 0.35, 1.7)
        self.box("MET1", x + 0.65, 0.3, x + 0.95, 1.7)
        self.square("CONT", x + 0.5, 2.5, 0.16)
        self.box("MET1", x + 0.4, 2.4, x + 0.6, 2.6)
        self.label("MET1TXT", x + 0.5, 2.5, code)
        for level in range(1, 5):
            self.square("VIA%d" % level, x + 0.8, 1.0, 0.19)
            self.square("MET%d" % (level + 1), x + 0.8, 1.0, 0.4)
        self.box("MET5", x + 0.6, 0.8, x + 10.0, 10.0)
        self.box("MIM", x + 2.0, 2.0, x + 9.0, 9.0)
        self.box("MET6", x + 2.5, 2.5, x + 8.5, 8.5)
        self.label("MET6TXT", x + 5.5, 5.5, pin)

    def write(self, folder, name="core.gds"):
        path = Path(folder, name)
        self.layout.write(str(path))
        return path


class KitFiles(unittest.TestCase):
    def test_typical_values_in_ohm(self):
        typical = ground_return.read_resistances(ground_return.kit_file("ihp-sg13g2-extract.tech"))["typical"]
        self.assertAlmostEqual(typical["metal1"], 0.110)
        self.assertAlmostEqual(typical["metal5"], 0.088)
        self.assertAlmostEqual(typical["metal6"], 0.018)
        self.assertAlmostEqual(typical["via1"], 9.0)
        self.assertAlmostEqual(typical["via5"], 2.2)

    def test_high_variant_is_higher(self):
        variants = ground_return.read_resistances(ground_return.kit_file("ihp-sg13g2-extract.tech"))
        self.assertAlmostEqual(variants["high"]["metal1"], 0.135)
        for name in ground_return.METALS + ground_return.VIAS:
            self.assertGreater(variants["high"][name], variants["typical"][name])

    def test_gds_layers(self):
        layers = ground_return.read_layers(ground_return.kit_file("ihp-sg13g2-cifin.tech"))
        self.assertEqual(layers["MET1"], (8, 0))
        self.assertEqual(layers["VIA4"], (66, 0))
        self.assertEqual(layers["VIA5"], (125, 0))
        self.assertEqual(layers["MET6"], (126, 0))
        self.assertEqual(layers["MET6TXT"], (126, 25))

    def test_missing_value_fails(self):
        text = ground_return.kit_file("ihp-sg13g2-extract.tech").read_text()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "extract.tech")
            path.write_text("\n".join(line for line in text.splitlines() if "/metal3" not in line))
            with self.assertRaises(ReturnError):
                ground_return.read_resistances(path)


class Grid(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.ohm = ground_return.read_resistances(ground_return.kit_file("ihp-sg13g2-extract.tech"))["typical"]

    def across(self, x, low, high, count=9):
        return [(x, low + (high - low) * (index + 0.5) / count) for index in range(count)]

    def test_strip_off_the_grid(self):
        # 0.5 um wide, 40 um between the fed column and the held one, edges off the grid
        strip = region((0.0, 0.03, 40.1, 0.53))
        ohm = resistance(self.ohm, {"metal1": strip}, {}, self.across(0.025, 0.03, 0.53), ("metal1", 40.05, 0, 40.1, 1))
        self.assertAlmostEqual(ohm / (self.ohm["metal1"] * 40.0 / 0.5), 1.0, delta=0.05)

    def test_two_strips_halve_it(self):
        ends = [(-2.0, 0.0, 0.0, 4.0), (100.0, 0.0, 102.0, 4.0)]
        single = region((0.0, 0.0, 100.0, 1.0), *ends)
        double = region((0.0, 0.0, 100.0, 1.0), (0.0, 3.0, 100.0, 4.0), *ends)
        contacts = self.across(-1.0, 0.0, 4.0)
        ground = ("metal1", 101.0, 0.0, 101.05, 4.0)
        one = resistance(self.ohm, {"metal1": single}, {}, contacts, ground)
        two = resistance(self.ohm, {"metal1": double}, {}, contacts, ground)
        self.assertAlmostEqual(one / (self.ohm["metal1"] * 100.0), 1.0, delta=0.05)
        self.assertAlmostEqual(two / (self.ohm["metal1"] * 50.0), 1.0, delta=0.05)
        self.assertAlmostEqual(two / one, 0.5, delta=0.025)

    def test_strip_takes_its_own_layer(self):
        strip = region((0.0, 0.0, 40.0, 1.0))
        pad = region((-1.0, 0.0, 0.0, 1.0))
        cut = region((-0.595, 0.405, -0.405, 0.595))
        metals = {"metal1": region((-1.0, 0.0, 0.0, 1.0)), "metal2": strip + pad}
        quiet = dict(self.ohm, via1=1e-6)
        ohm = resistance(quiet, metals, {"via1": cut}, [(-0.5, 0.5)], ("metal2", 39.95, 0.0, 40.0, 1.0))
        self.assertAlmostEqual(ohm / (self.ohm["metal2"] * 40.0), 1.0, delta=0.05)

    def test_via_cuts_in_parallel(self):
        pad = (0.0, 0.0, 2.0, 2.0)
        metals = {"metal1": region(pad), "metal2": region(pad)}
        quiet = dict(self.ohm, metal1=1e-6, metal2=1e-6)
        one = region((0.905, 0.905, 1.095, 1.095))
        four = region(*[(x - 0.095, y - 0.095, x + 0.095, y + 0.095) for x in (0.6, 1.4) for y in (0.6, 1.4)])
        ground = ("metal2", 0.0, 0.0, 2.0, 2.0)
        single = resistance(quiet, metals, {"via1": one}, [(0.3, 0.3)], ground)
        parallel = resistance(quiet, metals, {"via1": four}, [(0.3, 0.3)], ground)
        self.assertAlmostEqual(single, self.ohm["via1"], delta=0.01 * self.ohm["via1"])
        self.assertAlmostEqual(parallel, self.ohm["via1"] / 4, delta=0.01 * self.ohm["via1"])

    def test_via_stack_of_known_cuts(self):
        # 1, 2, 4 and 2 cuts up to Metal5, one TopVia1: 9 + 4.5 + 2.25 + 4.5 + 2.2 ohm
        pad = (0.0, 0.0, 3.0, 3.0)
        metals = {name: region(pad) for name in ground_return.METALS[:6]}
        quiet = dict(self.ohm, **{name: 1e-6 for name in ground_return.METALS})
        counts = {"via1": 1, "via2": 2, "via3": 4, "via4": 2}
        cuts = {via: region(*[(0.6 + 0.5 * index, 1.4, 0.79 + 0.5 * index, 1.59) for index in range(count)])
                for via, count in counts.items()}
        cuts["via5"] = region((1.29, 1.29, 1.71, 1.71))
        ohm = resistance(quiet, metals, cuts, [(0.3, 0.3)], ("metal6", 0.0, 0.0, 3.0, 3.0))
        expected = sum(self.ohm[via] / count for via, count in counts.items()) + self.ohm["via5"]
        self.assertAlmostEqual(expected, 22.45, places=6)
        self.assertAlmostEqual(ohm, expected, delta=0.001 * expected)

    def test_solver_matches_a_dense_solve(self):
        # a Metal1 sheet with a hole, joined to a Metal2 strip by two cuts, with the
        # multigrid taken down through several levels
        sheet = region((0.0, 0.0, 12.0, 6.0)) - region((3.0, 2.0, 9.0, 4.0))
        strip = region((10.0, 0.0, 30.0, 1.0))
        cuts = region((10.4, 0.4, 10.59, 0.59), (11.4, 0.4, 11.59, 0.59))
        network = Network({"metal1": sheet, "metal2": strip}, {"via1": cuts}, DBU, {"metal1": 0.25, "metal2": 0.25})
        grounded = network.sheets["metal2"].nodes_in(29.95, 0.0, 30.0, 1.0)
        injections = [[(network.sheets["metal1"].cell(0.5, 5.5), 1.0)],
                      [(network.sheets["metal1"].cell(6.0, 1.0), 0.5), (network.sheets["metal1"].cell(6.0, 5.0), 0.5)]]
        with mock.patch.object(ground_return, "COARSEST", 20):
            voltages = network.solve(self.ohm, grounded, injections)
        matrix = numpy.zeros((network.count, network.count))
        for _, first, second, conductance in network.branches(self.ohm):
            numpy.add.at(matrix, (first, second), -conductance)
            numpy.add.at(matrix, (second, first), -conductance)
            numpy.add.at(matrix, (first, first), conductance)
            numpy.add.at(matrix, (second, second), conductance)
        free = numpy.setdiff1d(numpy.arange(network.count), grounded)
        for column, injection in enumerate(injections):
            right = numpy.zeros(network.count)
            for node, current in injection:
                right[node] += current
            exact = numpy.linalg.solve(matrix[numpy.ix_(free, free)], right[free])
            self.assertLess(numpy.max(numpy.abs(voltages[free, column] - exact)), 1e-6 * numpy.max(exact))
            self.assertGreater(numpy.max(exact), 1.0)

    def test_iteration_limit_fails(self):
        strip = region((0.0, 0.0, 40.0, 1.0))
        with mock.patch.object(ground_return, "ITERATIONS", 2):
            with self.assertRaisesRegex(ReturnError, "did not converge"):
                resistance(self.ohm, {"metal1": strip}, {}, [(0.05, 0.5)], ("metal1", 39.95, 0.0, 40.0, 1.0))

    def test_island_without_metal_path_fails(self):
        metals = {"metal1": region((0.0, 0.0, 10.0, 1.0), (12.0, 0.0, 20.0, 1.0))}
        with self.assertRaises(ReturnError):
            resistance(self.ohm, metals, {}, [(15.0, 0.5)], ("metal1", 0.0, 0.0, 1.0, 1.0))


class Drawn(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.layers = ground_return.read_layers(ground_return.kit_file("ihp-sg13g2-cifin.tech"))
        cls.ohm = ground_return.read_resistances(ground_return.kit_file("ihp-sg13g2-extract.tech"))["typical"]
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def pair(self, first, second, name):
        """Two switches whose strips meet a 1 um Metal1 bar at y = -40, the label at its
        left end, so the right switch has 20 um of bar more."""
        canvas = Canvas(self.layers)
        canvas.switch(0.0, first, "code0", -40.0)
        canvas.switch(20.0, second, "code0", -40.0)
        canvas.box("MET1", 0.0, -40.5, 21.0, -39.5)
        canvas.label("MET1TXT", 0.2, -40.0, "vss")
        return canvas.write(self.folder.name, name)

    def test_strip_known_answer(self):
        canvas = Canvas(self.layers)
        canvas.switch(0.0, "xi", "code3", -40.0)
        canvas.label("MET1TXT", 0.2, -39.9, "vss")
        results = ground_return.measure(canvas.write(self.folder.name, "one.gds"), ["xi_code3"])
        # contacts at y 0.5 and 1.5, held square's top at -39.4
        expected = self.ohm["metal1"] * 40.4 / 0.3
        self.assertAlmostEqual(results["typical"][0] / expected, 1.0, delta=0.05)
        self.assertGreater(results["high"][0], results["typical"][0])

    def test_worst_of_either_order(self):
        forward = ground_return.measure(self.pair("xi", "xo", "forward.gds"), ["xi_code0", "xo_code0"])
        backward = ground_return.measure(self.pair("xo", "xi", "backward.gds"), ["xi_code0", "xo_code0"])
        names = [switch.name for switch in forward["switches"]]
        self.assertGreater(abs(forward["typical"][0] - forward["typical"][1]), 1.0)
        worst_forward = ground_return.worst(names, forward["typical"])
        worst_backward = ground_return.worst(names, backward["typical"])
        self.assertEqual(worst_forward[0], "xo_code0")
        self.assertEqual(worst_backward[0], "xi_code0")
        self.assertAlmostEqual(worst_forward[1], worst_backward[1], places=6)
        self.assertEqual(ground_return.worst(["a", "b"], [1.0, 2.5]), ("b", 2.5))
        self.assertEqual(ground_return.worst(["b", "a"], [2.5, 1.0]), ("b", 2.5))

    def test_missing_vss_label_fails(self):
        canvas = Canvas(self.layers)
        canvas.switch(0.0, "xi", "code0", -40.0)
        with self.assertRaises(ReturnError):
            ground_return.measure(canvas.write(self.folder.name, "unlabelled.gds"))

    def test_wrong_count_fails(self):
        canvas = Canvas(self.layers)
        canvas.switch(0.0, "xi", "code0", -40.0)
        canvas.label("MET1TXT", 0.2, -39.9, "vss")
        with self.assertRaises(ReturnError):
            ground_return.measure(canvas.write(self.folder.name, "single.gds"), ["xi_code0", "xo_code0"])

    def test_absent_gds_fails(self):
        with self.assertRaises(ReturnError):
            ground_return.measure(Path(self.folder.name, "absent.gds"))

    def test_garbled_gds_exits_non_zero(self):
        path = Path(self.folder.name, "garbled.gds")
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
        with redirect_stderr(io.StringIO()) as message:
            self.assertEqual(ground_return.main(["ground_return", str(path)]), 1)
        self.assertIn("cannot be read", message.getvalue())


if __name__ == "__main__":
    unittest.main()
