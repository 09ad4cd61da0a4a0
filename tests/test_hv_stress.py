import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import hv_stress  # noqa: E402

NUMBERS = "w=    1.0e-06     l=    4.5e-07     nf=    1.0e+00"


def listing(*devices):
    """Lines as ngspice's expanded listing gives them: name, d g s b, model."""
    lines = ["   1 : * hv_stress", "   2 : vsupply vdd_source 0 3.63"]
    for number, (name, kind, nodes) in enumerate(devices, start=3):
        lines.append(f"   {number} : n.{name}.nsg13_hv_{kind}mos {nodes} {name}:sg13g2_hv_{kind}mos_psp {NUMBERS}")
    return "\n".join(lines) + "\n"


def raw(levels):
    names = list(levels)
    lines = ["Title: hv_stress", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{number}\tv({name})\tvoltage" for number, name in enumerate(names)]
    lines += ["\t%d\ti(vsupply)\tcurrent" % len(names), "Values:"]
    lines.append(f" 0\t{levels[names[0]]:.15e}")
    lines += [f"\t{levels[name]:.15e}" for name in names[1:]]
    lines.append("\t-1.000000000000000e-04")
    return "\n".join(lines) + "\n"


def write(folder, text_listing, text_raw):
    Path(folder, "expanded.txt").write_text(text_listing)
    Path(folder, "hv_stress.raw").write_text(text_raw)


LEVELS = {"vdd": 3.63, "x.gate": 1.0, "x.mid": 2.0, "x.low": 0.3}


class KnownAnswer(unittest.TestCase):
    def test_pull_up_across_the_supply(self):
        # a PMOS with its gate on vss and its source on vdd
        found = hv_stress.devices_from_text(listing(("x.pull", "p", "x.mid 0 vdd vdd")))
        terminal, junction = hv_stress.stress(found, hv_stress.values_from_text(raw(LEVELS)))
        self.assertAlmostEqual(terminal[0], 3.63)
        self.assertEqual(terminal[1], "x.pull vgs")
        # drain 1.63 V below its well, and the well 3.63 V above the substrate
        self.assertAlmostEqual(junction[0], 3.63)
        self.assertEqual(junction[1], "x.pull vwell")

    def test_drain_to_source_of_an_nmos(self):
        found = hv_stress.devices_from_text(listing(("x.sink", "n", "x.mid x.gate x.low 0")))
        terminal, junction = hv_stress.stress(found, hv_stress.values_from_text(raw(LEVELS)))
        self.assertAlmostEqual(terminal[0], 1.7)
        self.assertEqual(terminal[1], "x.sink vds")
        self.assertAlmostEqual(junction[0], 2.0)
        self.assertEqual(junction[1], "x.sink vdb")

    def test_junction_sign_follows_the_device_kind(self):
        # the drain 1.3 V below a PMOS well and 1.3 V above an NMOS bulk are both reverse
        # biased; with either sign swapped the figure falls to the well or below zero
        levels = {"vdd": 3.63, "x.high": 1.0, "x.below": -0.3}
        node = hv_stress.values_from_text(raw(levels))
        pmos = hv_stress.devices_from_text(listing(("x.p", "p", "x.below x.high x.high x.high")))
        nmos = hv_stress.devices_from_text(listing(("x.n", "n", "x.high x.high x.below x.below")))
        self.assertAlmostEqual(hv_stress.stress(pmos, node)[1][0], 1.3)
        self.assertEqual(hv_stress.stress(pmos, node)[1][1], "x.p vdb")
        self.assertAlmostEqual(hv_stress.stress(nmos, node)[1][0], 1.3)
        self.assertEqual(hv_stress.stress(nmos, node)[1][1], "x.n vdb")


class Worst(unittest.TestCase):
    def test_worst_in_either_order(self):
        low = ("x.low_stress", "n", "x.gate x.gate 0 0")
        high = ("x.high_stress", "n", "vdd x.gate x.low 0")
        node = hv_stress.values_from_text(raw(LEVELS))
        for order in ((low, high), (high, low)):
            terminal, junction = hv_stress.stress(hv_stress.devices_from_text(listing(*order)), node)
            self.assertAlmostEqual(terminal[0], 3.33)
            self.assertEqual(terminal[1], "x.high_stress vds")
            self.assertEqual(junction[1], "x.high_stress vdb")


class BadInput(unittest.TestCase):
    def test_no_hv_device(self):
        with self.assertRaises(hv_stress.StressError):
            hv_stress.devices_from_text(listing())

    def test_node_without_voltage(self):
        found = hv_stress.devices_from_text(listing(("x.pull", "p", "x.nowhere 0 vdd vdd")))
        with self.assertRaises(hv_stress.StressError):
            hv_stress.stress(found, hv_stress.values_from_text(raw(LEVELS)))

    def test_garbled_value(self):
        with self.assertRaises(hv_stress.StressError):
            hv_stress.values_from_text(raw(LEVELS).replace("3.630000000000000e+00", "3.63e+0x"))

    def test_missing_value(self):
        with self.assertRaises(hv_stress.StressError):
            hv_stress.values_from_text(raw(LEVELS).replace("\t-1.000000000000000e-04\n", ""))

    def test_not_a_raw_file(self):
        with self.assertRaises(hv_stress.StressError):
            hv_stress.values_from_text("vreg_v = 1.2\n")

    def test_command_fails_without_its_files(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "hv_stress.py")],
                                    env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("missing", result.stderr)

    def test_command_prints_the_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, listing(("x.pull", "p", "x.mid 0 vdd vdd")), raw(LEVELS))
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "hv_stress.py")],
                                    env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("terminal_max_v = 3.63\n", result.stdout)
            self.assertIn("junction_max_v = 3.63\n", result.stdout)


if __name__ == "__main__":
    unittest.main()
