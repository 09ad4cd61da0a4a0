import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import xo_amplitude  # noqa: E402

SETTLED = 15e-12


def figures(kick, settled=SETTLED, rate=0.08):
    """One run's figures: growth falls linearly in ln Q through zero at the settled charge,
    and every other figure rises linearly in ln Q from its value at 15 pC."""
    offset = math.log(kick / 15e-12)
    return {
        "sustain_ratio": math.exp(-rate * math.log(kick / settled)),
        "motional_late_ma": 4.0 + 10.0 * offset,
        "xi_swing_v": 1.4 + offset,
        "xi_min_v": 0.1 - offset,
        "xi_max_v": 1.5 + offset,
        "xi_mean_v": 0.75,
        "xo_swing_v": 1.2,
        "xo_min_v": -0.05,
        "xo_max_v": 1.15,
        "xo_mean_v": 0.6,
        "plate_min_v": -0.2 - offset,
        "plate_max_v": 1.3 + offset,
        "vreg_v": 1.2,
    }


def bracket(settled=SETTLED):
    return {kick: figures(kick, settled) for kick in (12e-12, 18e-12)}


def write_runs(folder, runs):
    for corner, kicks in runs.items():
        for kick, values in kicks.items():
            run = Path(folder, "spec", "xo_run", f"{corner}_kick_{kick * 1e12:g}p")
            run.mkdir(parents=True)
            run.joinpath("post.log").write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


class Settle(unittest.TestCase):
    def test_known_answer(self):
        settled = xo_amplitude.settle(bracket())
        self.assertAlmostEqual(settled["charge_pc"], 15.0, delta=1e-6)
        self.assertAlmostEqual(settled["motional_late_ma"], 4.0, delta=1e-6)
        self.assertAlmostEqual(settled["drive_uw"], 240.0, delta=1e-3)
        self.assertAlmostEqual(settled["xi_min_v"], 0.1, delta=1e-6)
        self.assertAlmostEqual(settled["plate_min_v"], -0.2, delta=1e-6)

    def test_excursion_takes_the_worse_rail(self):
        self.assertAlmostEqual(xo_amplitude.settle(bracket())["excursion_v"], 0.3, delta=1e-6)
        runs = bracket()
        for values in runs.values():
            values["plate_min_v"] -= 0.25
        self.assertAlmostEqual(xo_amplitude.settle(runs)["excursion_v"], 0.45, delta=1e-6)

    def test_settled_charge_off_centre(self):
        settled = xo_amplitude.settle(bracket(settled=17e-12))
        self.assertAlmostEqual(settled["charge_pc"], 17.0, delta=1e-6)

    def test_kicks_given_in_either_order(self):
        forward = bracket()
        backward = dict(reversed(list(forward.items())))
        self.assertAlmostEqual(xo_amplitude.settle(backward)["charge_pc"], 15.0, delta=1e-6)

    def test_both_growing_fails(self):
        with self.assertRaises(xo_amplitude.AmplitudeError):
            xo_amplitude.settle(bracket(settled=20e-12))

    def test_both_decaying_fails(self):
        with self.assertRaises(xo_amplitude.AmplitudeError):
            xo_amplitude.settle(bracket(settled=10e-12))

    def test_stopped_oscillation_fails(self):
        runs = bracket()
        runs[18e-12]["sustain_ratio"] = 0.0
        with self.assertRaises(xo_amplitude.AmplitudeError):
            xo_amplitude.settle(runs)

    def test_missing_figure_fails(self):
        runs = bracket()
        del runs[12e-12]["plate_max_v"]
        with self.assertRaises(xo_amplitude.AmplitudeError):
            xo_amplitude.settle(runs)

    def test_one_kick_fails(self):
        with self.assertRaises(xo_amplitude.AmplitudeError):
            xo_amplitude.settle({15e-12: figures(15e-12)})


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        low = xo_amplitude.settle(bracket(settled=14e-12))
        high = xo_amplitude.settle(bracket(settled=17e-12))
        for table in ({"tt": low, "fast_hot": high}, {"fast_hot": high, "tt": low}):
            worst = xo_amplitude.summary(table)
            self.assertEqual(worst["smallest_charge"][0], "tt")
            self.assertAlmostEqual(worst["smallest_charge"][1], 14.0, delta=1e-6)
            self.assertEqual(worst["largest_drive"][0], "fast_hot")


class Inputs(unittest.TestCase):
    def run_script(self, folder):
        return subprocess.run([sys.executable, str(ROOT / "benches/xo_amplitude.py"), str(folder)],
                              capture_output=True, text=True)

    def test_good_folder_prints_table(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, {corner: bracket() for corner in xo_amplitude.CORNERS})
            result = self.run_script(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("| fast_hot | 15.000 | 4.000 | 240.0 |", result.stdout)
            self.assertIn("80% of it 12.00 pC", result.stdout)

    def test_charge_suffixes(self):
        self.assertAlmostEqual(xo_amplitude.charge("11.5p"), 11.5e-12, delta=1e-18)
        self.assertAlmostEqual(xo_amplitude.charge("1.2e-11"), 12e-12, delta=1e-18)
        with self.assertRaises(xo_amplitude.AmplitudeError):
            xo_amplitude.charge("12x")

    def test_other_parameters_in_run_names(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, {corner: bracket() for corner in xo_amplitude.CORNERS})
            bench = Path(folder, "spec", "xo_run")
            for run in list(bench.iterdir()):
                corner, kick = run.name.split("_kick_")
                run.rename(bench / f"{corner}_code_63.0_kick_{kick}")
            runs = xo_amplitude.read_runs(folder)
            self.assertEqual(sorted(runs), sorted(xo_amplitude.CORNERS))
            self.assertEqual(sorted(runs["slow_cold"]), [12e-12, 18e-12])

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("pC", result.stdout)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, {"tt": bracket(), "fast_hot": bracket()})
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_failed_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, {corner: bracket() for corner in xo_amplitude.CORNERS})
            Path(folder, "spec", "xo_run", "tt_kick_18p", "post.log").unlink()
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_garbled_figures_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, {corner: bracket() for corner in xo_amplitude.CORNERS})
            post = Path(folder, "spec", "xo_run", "slow_cold_kick_12p", "post.log")
            post.write_text(post.read_text().replace("xi_max_v = ", "xi_max_v = x"))
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_measurement_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, {corner: bracket() for corner in xo_amplitude.CORNERS})
            post = Path(folder, "spec", "xo_run", "fast_hot_kick_12p", "post.log")
            post.write_text("xo_measure: xo_run.txt is missing\n")
            self.assertNotEqual(self.run_script(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
