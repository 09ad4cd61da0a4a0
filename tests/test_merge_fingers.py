import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* extracted
.subckt cell a b vss
X0 a g vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=0.13u
X1 vss g a vss sg13_lv_nmos ad=0.4p pd=4u as=0.2p ps=1u w=2u l=0.13u
X2 a g vss vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.5u
X3 a b cap_cmim l=9.25u w=9.25u
C0 a b 1.5f
.ends
"""


def transistors(text):
    return [line.split() for line in text.splitlines() if "sg13_lv" in line]


def value(words, name):
    return merge_fingers.number(next(word.split("=")[1] for word in words if word.startswith(name + "=")))


class Merge(unittest.TestCase):
    def test_parallel_fingers_become_one_instance(self):
        text, fingers, devices = merge_fingers.merge(NETLIST)
        self.assertEqual((fingers, devices), (3, 2))
        merged = transistors(text)[0]
        self.assertEqual(value(merged, "ng"), 2)
        self.assertAlmostEqual(value(merged, "w"), 4e-6, delta=1e-12)

    def test_swapped_drain_and_source_keep_their_areas(self):
        merged = transistors(merge_fingers.merge(NETLIST)[0])[0]
        drain, source = merged[1], merged[3]
        self.assertEqual((drain, source), ("a", "vss"))
        # X0 has a as drain (0.3p), X1 has a as source (0.2p)
        self.assertAlmostEqual(value(merged, "ad"), 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(value(merged, "as"), 0.9e-12, delta=1e-18)
        self.assertAlmostEqual(value(merged, "pd"), 3e-6, delta=1e-12)
        self.assertAlmostEqual(value(merged, "ps"), 7e-6, delta=1e-12)

    def test_other_length_stays_apart_and_other_lines_are_kept(self):
        text = merge_fingers.merge(NETLIST)[0]
        self.assertEqual(len(transistors(text)), 2)
        self.assertIn("C0 a b 1.5f", text)
        self.assertIn("X3 a b cap_cmim l=9.25u w=9.25u", text)

    def test_garbled_size_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(NETLIST.replace("w=2u l=0.5u", "w=2x l=0.5u"))

    def test_missing_size_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(NETLIST.replace(" pd=2u as=0.3p ps=2u w=2u l=0.5u", " w=2u l=0.5u"))

    def test_no_subcircuit_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge("* empty\n")

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(Path(folder, "none.spice")), str(Path(folder, "out.spice"))],
                capture_output=True, text=True,
            )
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
