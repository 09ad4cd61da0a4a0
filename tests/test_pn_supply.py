import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pn_supply  # noqa: E402

FREQUENCY = 40.0e6
STEP = 25e-12
LENGTH = pn_supply.AFTER[1] + 2 * STEP


def waveforms(phase_jump, rail_jump=0.1, phase=-1.8, xo_shift=0.07, drift=0.0):
    """Motional current and a clipped xo that leads it by phase, then by phase + phase_jump
    once the rail steps by rail_jump, with the lead moving by drift rad/s throughout."""
    time = np.arange(0.0, LENGTH, STEP)
    after = time >= pn_supply.STEP_START
    angle = 2 * np.pi * FREQUENCY * time
    lead = phase + phase_jump * after + drift * time
    xo = 0.59 + xo_shift * after + 0.6 * np.clip(1.3 * np.sin(angle + lead), -1, 1)
    return {
        "time": time,
        "motional": 3.7e-3 * np.sin(angle),
        "xo": xo,
        "vreg": 1.15 + rail_jump * after,
    }


def write(data, folder, name="step.txt"):
    names = list(data)
    table = np.column_stack([data[key] for key in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


class PhaseStep(unittest.TestCase):
    def test_known_step(self):
        result = pn_supply.phase_step(waveforms(0.03))
        self.assertAlmostEqual(result["phase_before_rad"], -1.8, delta=1e-4)
        self.assertAlmostEqual(result["step_v"], 0.1, delta=1e-4)
        self.assertAlmostEqual(result["dphi_dv_rad_per_v"], 0.3, delta=2e-3)
        self.assertAlmostEqual(result["frequency_mhz"], 40.0, delta=1e-6)
        self.assertAlmostEqual(result["drift_rad"], 0.0, delta=1e-4)

    def test_sign_follows_lead(self):
        leading = pn_supply.phase_step(waveforms(0.03))["dphi_dv_rad_per_v"]
        lagging = pn_supply.phase_step(waveforms(-0.03))["dphi_dv_rad_per_v"]
        self.assertGreater(leading, 0.29)
        self.assertLess(lagging, -0.29)

    def test_drift_before_the_step(self):
        # halves of the 0.4 us window lie 0.2 us apart
        result = pn_supply.phase_step(waveforms(0.03, drift=-1e4))
        self.assertAlmostEqual(result["drift_rad"], -2e-3, delta=1e-4)

    def test_sign_follows_rail(self):
        falling = pn_supply.phase_step(waveforms(0.03, rail_jump=-0.1))["dphi_dv_rad_per_v"]
        self.assertAlmostEqual(falling, -0.3, delta=2e-3)

    def test_phase_near_half_turn(self):
        result = pn_supply.phase_step(waveforms(0.05, phase=math.pi - 0.02))
        self.assertAlmostEqual(result["dphi_dv_rad_per_v"], 0.5, delta=2e-3)

    def test_level_shift_is_not_phase(self):
        result = pn_supply.phase_step(waveforms(0.0, xo_shift=0.2))
        self.assertAlmostEqual(result["dphi_dv_rad_per_v"], 0.0, delta=2e-3)

    def test_no_rail_step_fails(self):
        with self.assertRaises(pn_supply.MeasureError):
            pn_supply.phase_step(waveforms(0.03, rail_jump=0.0))

    def test_short_run_fails(self):
        data = {name: values[: len(values) // 2] for name, values in waveforms(0.03).items()}
        with self.assertRaises(pn_supply.MeasureError):
            pn_supply.phase_step(data)

    def test_stopped_oscillator_fails(self):
        data = waveforms(0.03)
        data["motional"] = np.zeros_like(data["time"])
        with self.assertRaises(pn_supply.MeasureError):
            pn_supply.phase_step(data)


class PhaseNoise(unittest.TestCase):
    def test_level(self):
        # 1 rad/V on 10 nV/rtHz is 1e-16 rad^2/Hz, -163 dBc/Hz single sideband
        self.assertAlmostEqual(pn_supply.phase_noise_dbc(1.0, 10.0), -163.01, delta=0.01)
        self.assertAlmostEqual(pn_supply.phase_noise_dbc(-2.0, 10.0), -156.99, delta=0.01)

    def test_zero_fails(self):
        with self.assertRaises(pn_supply.MeasureError):
            pn_supply.phase_noise_dbc(0.0, 10.0)


class Reading(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            data = pn_supply.load(write(waveforms(0.03), folder))
            self.assertAlmostEqual(pn_supply.phase_step(data)["dphi_dv_rad_per_v"], 0.3, delta=2e-3)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(pn_supply.MeasureError):
                pn_supply.load(Path(folder) / "step.txt")

    def test_missing_column_fails(self):
        data = waveforms(0.03)
        del data["vreg"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(pn_supply.MeasureError):
                pn_supply.load(write(data, folder))

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(waveforms(0.03), folder)
            lines = path.read_text().splitlines()
            lines[100] = lines[100].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(pn_supply.MeasureError):
                pn_supply.load(path)

    def test_noise_figure(self):
        self.assertEqual(pn_supply.noise_nv("vn_100k_nv = 1.686e+01\n"), 16.86)

    def test_noise_missing_or_garbled_fails(self):
        for text in ("", "vn_100k_nv = nan\n", "vn_100k_nv = 1.6\nvn_100k_nv = 1.7\n", "vn_100k_nv = abc\n"):
            with self.assertRaises(pn_supply.MeasureError):
                pn_supply.noise_nv(text)


if __name__ == "__main__":
    unittest.main()
