import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

FREQUENCY = 40.008e6
STEP = 0.1e-9


def waveforms(xo):
    time = np.arange(0.0, 3e-6, STEP)
    phase = 2 * np.pi * FREQUENCY * time
    return {"time": time, "motional": 4e-3 * np.sin(phase), "xo": xo(phase)}


class Fundamental(unittest.TestCase):
    def test_sine(self):
        data = waveforms(lambda phase: 0.6 - 0.5 * np.sin(phase + 0.3))
        self.assertAlmostEqual(model_fit.xo_fundamental(data), 0.5, delta=0.002)

    def test_square_is_four_over_pi(self):
        data = waveforms(lambda phase: 1.2 * (np.sin(phase) < 0))
        self.assertAlmostEqual(model_fit.xo_fundamental(data), 2 * 1.2 / math.pi, delta=0.005)


class Fit(unittest.TestCase):
    def kicks(self, slope=-70.0, offset_at_15=-18.0, swing=0.72):
        load = 40.009e6
        table = {}
        for charge in (12e-12, 15e-12, 18e-12):
            ppm = offset_at_15 + slope * math.log(charge / 15e-12)
            table[charge] = (load * (1 + ppm * 1e-6), swing + 0.3 * math.log(charge / 15e-12))
        return table, load

    def test_line_in_log_charge(self):
        table, load = self.kicks()
        terms = model_fit.amplitude_terms(table, 15e-12, load, 1.2)
        self.assertAlmostEqual(terms["AMPLITUDE_PPM"], -18.0, places=6)
        self.assertAlmostEqual(terms["fixed_rail_ppm_per_v"], -70.0 / 1.2, places=6)
        self.assertAlmostEqual(terms["XO_FUNDAMENTAL"], 1.2, places=9)

    def test_settled_between_kicks(self):
        table, load = self.kicks(slope=0.0, offset_at_15=5.0)
        self.assertAlmostEqual(model_fit.amplitude_terms(table, 16.5e-12, load, 1.2)["AMPLITUDE_PPM"], 5.0, places=6)

    def test_settled_outside_kicks_fails(self):
        table, load = self.kicks()
        with self.assertRaises(FitError):
            model_fit.amplitude_terms(table, 20e-12, load, 1.2)

    def test_one_kick_fails(self):
        with self.assertRaises(FitError):
            model_fit.amplitude_terms({15e-12: (40e6, 0.7)}, 15e-12, 40e6, 1.2)


class Pushing(unittest.TestCase):
    def test_both_orders(self):
        pair = {"1.2": (40.0e6 * (1 + 2e-6), 1.2), "1.1": (40.0e6, 1.1)}
        self.assertAlmostEqual(model_fit.vreg_pushing(pair), 20.0, places=6)
        swapped = {"1.1": (40.0e6, 1.1), "1.2": (40.0e6 * (1 - 2e-6), 1.2)}
        self.assertAlmostEqual(model_fit.vreg_pushing(swapped), -20.0, places=6)

    def test_needs_two_levels_apart(self):
        with self.assertRaises(FitError):
            model_fit.vreg_pushing({"1.2": (40e6, 1.2)})
        with self.assertRaises(FitError):
            model_fit.vreg_pushing({"1.2": (40e6, 1.2), "1.1": (40e6, 1.2)})


class Reading(unittest.TestCase):
    def test_model_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "command.log").write_text(
                "vreg_v = 1.2\n# worst model error at code 32, pin xo\nload_code42_mhz = 40.009\n"
                "push_code0_ppm_per_v = 0.4\npush_code63_ppm_per_v = 0.1\n")
            self.assertAlmostEqual(model_fit.model_figures(folder)["load_code42_mhz"], 40.009)

    def test_missing_or_garbled_model_figures_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FitError):
                model_fit.model_figures(folder)
            Path(folder, "command.log").write_text("vreg_v = 1.2\nload_code42_mhz = 40.009\n")
            with self.assertRaises(FitError):
                model_fit.model_figures(folder)
            Path(folder, "command.log").write_text("vreg_v = 1.2\nload_code42_mhz = x\n")
            with self.assertRaises(FitError):
                model_fit.model_figures(folder)

    def test_run_without_figures_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "spec", "xo_run", "tt_kick_12p").mkdir(parents=True)
            runs = model_fit.run_folders(folder, "xo_run", "kick")
            self.assertEqual(list(runs), ["12p"])
            with self.assertRaises(FitError):
                model_fit.run_figures(runs["12p"], ("frequency_mhz",))


if __name__ == "__main__":
    unittest.main()
