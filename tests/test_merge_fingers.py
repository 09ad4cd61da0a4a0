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


UNEQUAL = """* extracted
.subckt cell a g vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
X1 vss g a vss sg13_lv_nmos ad=0.6p pd=4u as=0.5p ps=3.5u w=3u l=0.13u
X2 a g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.13u
.ends
"""


def run_script(folder, text):
    source = Path(folder, "extracted.spice")
    target = Path(folder, "merged.spice")
    if text is not None:
        source.write_text(text)
    result = subprocess.run(
        [sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(target)],
        capture_output=True, text=True,
    )
    return result, target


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

    def test_unequal_finger_widths_stay_apart(self):
        text, fingers, devices = merge_fingers.merge(UNEQUAL)
        self.assertEqual((fingers, devices), (3, 2))
        narrow, wide = sorted(transistors(text), key=lambda words: value(words, "w"))
        self.assertEqual((value(narrow, "ng"), value(wide, "ng")), (2, 1))
        self.assertAlmostEqual(value(narrow, "w"), 2e-6, delta=1e-12)
        self.assertAlmostEqual(value(wide, "w"), 3e-6, delta=1e-12)
        # X1 has a as source, so its as becomes the merged ad on a
        self.assertAlmostEqual(value(wide, "ad"), 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(value(wide, "as"), 0.6e-12, delta=1e-18)
        self.assertAlmostEqual(value(narrow, "ps"), 4e-6, delta=1e-12)
        merge_fingers.compare(UNEQUAL, text)

    def test_comparison_passes_a_true_merge(self):
        merge_fingers.compare(NETLIST, merge_fingers.merge(NETLIST)[0])

    def test_comparison_catches_widths_merged_together(self):
        # what keying on nets, model and length alone gave: two 2u fingers
        wrong = UNEQUAL.splitlines()[:2] + [
            "xm0 a g vss vss sg13_lv_nmos w=5u l=0.13u ng=3 as=0.9p ad=1.0p ps=7.5u pd=8u",
            ".ends",
        ]
        with self.assertRaisesRegex(merge_fingers.MergeError, "finger w"):
            merge_fingers.compare(UNEQUAL, "\n".join(wrong))

    def assert_caught(self, old, new, message):
        text = merge_fingers.merge(NETLIST)[0]
        wrong = text.replace(old, new, 1)
        self.assertNotEqual(text, wrong)
        with self.assertRaisesRegex(merge_fingers.MergeError, message):
            merge_fingers.compare(NETLIST, wrong)

    def test_comparison_catches_a_dropped_finger(self):
        self.assert_caught("w=4e-06 l=0.13u ng=2", "w=2e-06 l=0.13u ng=1", "w 4e-06 extracted, 2e-06 merged")

    def test_comparison_catches_areas_on_the_wrong_net(self):
        self.assert_caught("as=9e-13 ad=5e-13", "as=5e-13 ad=9e-13", "area")

    def test_comparison_ignores_rounding(self):
        text = merge_fingers.merge(NETLIST)[0]
        merge_fingers.compare(NETLIST, text.replace("w=4e-06", "w=4.00001e-06", 1))

    def test_garbled_finger_count_fails(self):
        text = merge_fingers.merge(NETLIST)[0]
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.compare(NETLIST, text.replace("ng=2", "ng=two", 1))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result, target = run_script(folder, None)
            self.assertFalse(target.exists())
        self.assertEqual(result.returncode, 1)
        self.assertIn("missing", result.stderr)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result, target = run_script(folder, NETLIST.replace("ps=3u", "ps3u"))
            self.assertFalse(target.exists())
        self.assertEqual(result.returncode, 1)
        self.assertIn("line 3: 'ps3u' is not a parameter", result.stderr)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result, target = run_script(folder, "")
            self.assertFalse(target.exists())
        self.assertEqual(result.returncode, 1)
        self.assertIn("no .subckt", result.stderr)

    def test_script_writes_the_merge(self):
        with tempfile.TemporaryDirectory() as folder:
            result, target = run_script(folder, UNEQUAL)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("3 fingers as 2 transistors", result.stdout)
            self.assertEqual(len(transistors(target.read_text())), 2)


if __name__ == "__main__":
    unittest.main()
