import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import array_placement  # noqa: E402


def symmetric():
    """Both pins with bit k on 2^k units in point-symmetric pairs about (0, 0), and bit 0
    opposite the pin's grounded unit."""
    placed = []
    for index, pin in enumerate(("xi", "xo")):
        base = 100.0 * index + 1.0
        placed += [(pin, 0, 0.5, base - 0.5), (pin, "fixed", -0.5, -base + 0.5)]
        column = 1.0
        for bit in range(1, 6):
            for _ in range(2 ** (bit - 1)):
                placed += [(pin, bit, column, base), (pin, bit, -column, -base)]
                column += 1.0
    return placed


def find(placed, pin, bit):
    return next(index for index, unit in enumerate(placed) if unit[0] == pin and unit[1] == bit)


def relabel(placed, index, kind):
    pin, _, x, y = placed[index]
    placed[index] = (pin, kind, x, y)


def errors(placed):
    centre, count_errors, breaks = array_placement.judge(placed)
    return sum(count_errors.values()), len(breaks), centre


class Judge(unittest.TestCase):
    def test_symmetric_array_has_no_errors(self):
        counts, breaks, centre = errors(symmetric())
        self.assertEqual((counts, breaks), (0, 0))
        self.assertAlmostEqual(centre[0], 0.0)
        self.assertAlmostEqual(centre[1], 0.0)

    def test_swapped_sites_break_four_units(self):
        # each swapped unit and the partner that now faces the wrong bit
        placed = symmetric()
        one, two = find(placed, "xi", 1), find(placed, "xi", 2)
        relabel(placed, one, 2)
        relabel(placed, two, 1)
        self.assertEqual(errors(placed)[:2], (0, 4))

    def test_unit_on_the_wrong_bit_in_both_directions(self):
        for source, target in ((2, 1), (1, 2)):
            placed = symmetric()
            relabel(placed, find(placed, "xo", source), target)
            self.assertEqual(errors(placed)[:2], (2, 2), (source, target))

    def test_unit_on_the_other_pin(self):
        placed = symmetric()
        index = find(placed, "xi", 3)
        _, kind, x, y = placed[index]
        placed[index] = ("xo", kind, x, y)
        counts, breaks, _ = errors(placed)
        self.assertEqual(counts, 2)
        self.assertEqual(breaks, 2)

    def test_missing_grounded_unit_is_counted(self):
        placed = [unit for unit in symmetric() if not (unit[0] == "xo" and unit[1] == "fixed")]
        counts, breaks, _ = errors(placed)
        self.assertEqual(counts, 1)
        self.assertEqual(breaks, 1)


class Script(unittest.TestCase):
    def run_script(self, path):
        return subprocess.run([sys.executable, str(ROOT / "benches" / "array_placement.py"), str(path)],
                              capture_output=True, text=True)

    def test_missing_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(Path(folder, "xo_core.gds"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("placement_errors", result.stdout)

    def test_garbled_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "xo_core.gds")
            path.write_bytes(b"\x00\x06\x00\x02garbled")
            result = self.run_script(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("placement_errors", result.stdout)


if __name__ == "__main__":
    unittest.main()
