import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import xo_measure  # noqa: E402

FREQUENCY = 40.01e6
RAIL = 1.2
STEP = 0.25e-9
LENGTH = 8e-6


def waveforms(growth_us=40.0, clock=None, plates=None):
    """A motional current growing as exp(t / growth), with a clock that follows it."""
    time = np.arange(0.0, LENGTH, STEP)
    phase = 2 * np.pi * FREQUENCY * time
    data = {
        "time": time,
        "motional": 2e-3 * np.exp(time / (growth_us * 1e-6)) * np.sin(phase),
        "clk_out": RAIL * (np.sin(phase) > 0) if clock is None else clock(time, phase),
        "vddd_rail": np.full_like(time, RAIL),
        "xi": 0.6 + 0.4 * np.sin(phase),
        "xo": 0.6 - 0.5 * np.sin(phase),
        "idd_vdd": np.full_like(time, 0.4e-3),
        "idd_vddd": np.full_like(time, 0.1e-3),
    }
    data.update(plates or {})
    return data


def write(data, folder, name="xo_run.txt"):
    names = list(data)
    table = np.column_stack([data[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    path = Path(folder, name)
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_ratio(growth_us):
    return np.exp((7.5 - 1.5) / growth_us)


class Sustain(unittest.TestCase):
    def test_growing_oscillation(self):
        figures = xo_measure.measure(waveforms(growth_us=40.0))
        self.assertAlmostEqual(figures["sustain_ratio"], expected_ratio(40.0), delta=0.003)
        self.assertEqual(figures["clock_follows"], 1.0)

    def test_decaying_oscillation_is_below_one(self):
        figures = xo_measure.measure(waveforms(growth_us=-211.0))
        self.assertAlmostEqual(figures["sustain_ratio"], expected_ratio(-211.0), delta=0.002)
        self.assertLess(figures["sustain_ratio"], 1.0)

    def test_amplitude_is_peak_not_peak_to_peak(self):
        figures = xo_measure.measure(waveforms(growth_us=1e9))
        self.assertAlmostEqual(figures["motional_late_ma"], 2.0, delta=0.01)

    def test_missing_clock_cycle_gives_zero(self):
        def clock(time, phase):
            high = RAIL * (np.sin(phase) > 0)
            high[(time > 300 / FREQUENCY) & (time < 301.5 / FREQUENCY)] = 0.0
            return high
        self.assertEqual(xo_measure.measure(waveforms(clock=clock))["sustain_ratio"], 0.0)

    def test_clock_short_of_the_rail_gives_zero(self):
        def clock(time, phase):
            return 0.1 * RAIL + 0.75 * RAIL * (np.sin(phase) > 0)
        self.assertEqual(xo_measure.measure(waveforms(clock=clock))["sustain_ratio"], 0.0)

    def test_doubled_clock_gives_zero(self):
        def clock(time, phase):
            return RAIL * (np.sin(2 * phase) > 0)
        self.assertEqual(xo_measure.measure(waveforms(clock=clock))["sustain_ratio"], 0.0)

    def test_stuck_clock_gives_zero(self):
        def clock(time, phase):
            return np.full_like(time, RAIL)
        self.assertEqual(xo_measure.measure(waveforms(clock=clock))["sustain_ratio"], 0.0)


class Figures(unittest.TestCase):
    def test_frequency(self):
        self.assertAlmostEqual(xo_measure.measure(waveforms())["frequency_mhz"], FREQUENCY * 1e-6, delta=1e-5)

    def test_duty_cycle(self):
        def clock(time, phase):
            return RAIL * (np.sin(phase) > np.sin(0.1 * np.pi))
        figures = xo_measure.measure(waveforms(clock=clock))
        self.assertAlmostEqual(figures["duty_cycle"], 0.4, delta=0.005)

    def test_supply_current_adds_both_rails(self):
        self.assertAlmostEqual(xo_measure.measure(waveforms())["idd_total_ma"], 0.5, delta=1e-6)

    def test_negative_supply_current_fails(self):
        data = waveforms()
        data["idd_vdd"] = -data["idd_vdd"]
        with self.assertRaises(xo_measure.MeasureError):
            xo_measure.measure(data)

    def test_swings(self):
        figures = xo_measure.measure(waveforms())
        self.assertAlmostEqual(figures["xi_swing_v"], 0.8, delta=0.01)
        self.assertAlmostEqual(figures["xo_swing_v"], 1.0, delta=0.01)

    def test_pin_extremes(self):
        figures = xo_measure.measure(waveforms())
        self.assertAlmostEqual(figures["xi_min_v"], 0.2, delta=0.002)
        self.assertAlmostEqual(figures["xi_max_v"], 1.0, delta=0.002)
        self.assertAlmostEqual(figures["xo_min_v"], 0.1, delta=0.002)
        self.assertAlmostEqual(figures["xo_max_v"], 1.1, delta=0.002)

    def test_pin_means(self):
        data = waveforms()
        data["xi"] = data["xi"] + 0.15
        figures = xo_measure.measure(data)
        self.assertAlmostEqual(figures["xi_mean_v"], 0.75, delta=0.002)
        self.assertAlmostEqual(figures["xo_mean_v"], 0.6, delta=0.002)

    def test_regulator_level(self):
        data = waveforms()
        data["vreg_rail"] = np.full_like(data["time"], 1.19)
        self.assertAlmostEqual(xo_measure.measure(data)["vreg_v"], 1.19, delta=1e-6)

    def test_kick_is_left_out_of_the_extremes(self):
        data = waveforms()
        time = data["time"]
        plate = 0.6 + 0.3 * np.sin(2 * np.pi * FREQUENCY * time)
        plate[(time > 0.5e-6) & (time < 0.6e-6)] = 2.0
        data["xi"] = np.where((time > 0.5e-6) & (time < 0.6e-6), -0.9, data["xi"])
        figures = xo_measure.measure(waveforms(plates={"plate_a": plate}) | {"xi": data["xi"]})
        self.assertAlmostEqual(figures["plate_max_v"], 0.9, delta=0.002)
        self.assertAlmostEqual(figures["xi_min_v"], 0.2, delta=0.002)

    def test_plate_extremes_in_both_orders(self):
        time = np.arange(0.0, LENGTH, STEP)
        low = 0.3 + 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
        high = 0.7 + 0.4 * np.sin(2 * np.pi * FREQUENCY * time)
        for order in ((low, high), (high, low)):
            plates = {"plate_a": order[0], "plate_b": order[1]}
            figures = xo_measure.measure(waveforms(plates=plates))
            self.assertAlmostEqual(figures["plate_max_v"], 1.1, delta=0.002)
            self.assertAlmostEqual(figures["plate_min_v"], 0.1, delta=0.002)


class Inputs(unittest.TestCase):
    def run_script(self, folder):
        return subprocess.run([sys.executable, str(ROOT / "benches/xo_measure.py")], cwd=folder,
                              env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)

    def test_good_file_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(waveforms(), folder)
            result = self.run_script(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("sustain_ratio = ", result.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("sustain_ratio", result.stdout)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(waveforms(), folder)
            lines = path.read_text().splitlines()
            lines[500] = lines[500].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_truncated_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(waveforms(), folder)
            path.write_text(path.read_text() + "1.0e-5 2.0\n")
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_missing_column_fails(self):
        data = waveforms()
        del data["clk_out"]
        with tempfile.TemporaryDirectory() as folder:
            write(data, folder)
            self.assertNotEqual(self.run_script(folder).returncode, 0)

    def test_short_run_fails(self):
        data = {name: values[:4000] for name, values in waveforms().items()}
        with self.assertRaises(xo_measure.MeasureError):
            xo_measure.measure(data)


if __name__ == "__main__":
    unittest.main()
