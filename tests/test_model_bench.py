import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

PF = 1e-12
FF = 1e-15


def printed(sweeps):
    """ngspice's output for sweeps given as (vreg, {code: (y11, y22, y12)})."""
    lines = ["Doing analysis at TEMP = 27.000000"]
    for vreg, codes in sweeps:
        lines.append(f"vreg = {vreg:.10e}")
        for code, (y11, y22, y12) in codes.items():
            lines += [f"code {code}", "No. of Data Rows : 1", f"y11 = {y11:.10e}", f"y22 = {y22:.10e}",
                      f"y12 = {y12:.10e}"]
    return "\n".join(lines) + "\n"


def linear_sweep(c0=10.0 * PF, lsb=0.125 * PF, across=0.8 * PF, across_lsb=-8 * FF, vreg=1.2):
    codes = {}
    for code in range(64):
        core_across = across + across_lsb * code
        codes[code] = {"xi": c0 + lsb * code, "xo": c0 - 0.1 * PF + lsb * code, "across": core_across}
    return {"vreg": vreg, "codes": codes}


def model_of(sweep):
    """A model table that holds each pin's load with the crystal's pin stray."""
    return {code: {"xi": pins["xi"] + model_bench.PIN_STRAY_F, "xo": pins["xo"] + model_bench.PIN_STRAY_F,
                   "load_hz": model_bench.load_frequency(pins)} for code, pins in sweep["codes"].items()}


class Reading(unittest.TestCase):
    def test_sweep_gives_pins_and_across(self):
        text = printed([(1.2, {0: (12 * PF, 11 * PF, -0.5 * PF), 1: (12.2 * PF, 11.3 * PF, -0.4 * PF)})])
        sweeps = model_bench.read_sweeps(text)
        self.assertEqual(len(sweeps), 1)
        self.assertAlmostEqual(sweeps[0]["vreg"], 1.2)
        code0 = sweeps[0]["codes"][0]
        self.assertAlmostEqual(code0["across"] / PF, 0.5, places=9)
        self.assertAlmostEqual(code0["xi"] / PF, 11.5, places=9)
        self.assertAlmostEqual(code0["xo"] / PF, 10.5, places=9)
        self.assertAlmostEqual(sweeps[0]["codes"][1]["xo"] / PF, 10.9, places=9)

    def test_two_levels_stay_apart(self):
        text = printed([(1.2, {0: (12 * PF, 11 * PF, -0.5 * PF)}), (1.164, {0: (12.1 * PF, 11 * PF, -0.5 * PF)})])
        sweeps = model_bench.read_sweeps(text)
        self.assertEqual([sweep["vreg"] for sweep in sweeps], [1.2, 1.164])
        self.assertAlmostEqual(sweeps[1]["codes"][0]["xi"] / PF, 11.6, places=9)

    def test_missing_admittance_fails(self):
        text = printed([(1.2, {0: (12 * PF, 11 * PF, -0.5 * PF)})])
        with self.assertRaises(BenchError):
            model_bench.read_sweeps(text.replace("y12 = ", "y13 = "))

    def test_garbled_value_fails(self):
        text = printed([(1.2, {0: (12 * PF, 11 * PF, -0.5 * PF)})])
        with self.assertRaises(BenchError):
            model_bench.read_sweeps(text.replace("y22 = 1.1", "y22 = x1.1"))
        with self.assertRaises(BenchError):
            model_bench.read_sweeps(text.replace("y22 = 1.1000000000e-11", "y22 = nan"))

    def test_code_before_vreg_fails(self):
        with self.assertRaises(BenchError):
            model_bench.read_sweeps("code 0\ny11 = 1e-11\ny22 = 1e-11\ny12 = -1e-13\n")

    def test_code_printed_twice_fails(self):
        text = printed([(1.2, {0: (12 * PF, 11 * PF, -0.5 * PF)})])
        body = text.split("vreg = ")[1].split("\n", 1)[1]
        with self.assertRaises(BenchError):
            model_bench.read_sweeps(text + body)

    def test_empty_output_has_no_sweep(self):
        self.assertEqual(model_bench.read_sweeps("ngspice stopped\n"), [])


class Parameters(unittest.TestCase):
    def test_linear_array_gives_its_own_values(self):
        parameters = model_bench.core_parameters(linear_sweep())
        self.assertAlmostEqual(parameters["CXI0_F"] / PF, 10.0, places=9)
        self.assertAlmostEqual(parameters["CXO0_F"] / PF, 9.9, places=9)
        self.assertAlmostEqual(parameters["LSBXI_F"] / FF, 125.0, places=6)
        self.assertAlmostEqual(parameters["LSBXO_F"] / FF, 125.0, places=6)
        self.assertAlmostEqual(parameters["CXIXO_F"] / PF, 0.8, places=9)
        self.assertAlmostEqual(parameters["LSBXIXO_F"] / FF, -8.0, places=6)
        self.assertAlmostEqual(parameters["VREG0_V"], 1.2)

    def test_only_the_end_codes_count(self):
        sweep = linear_sweep()
        sweep["codes"][16]["xo"] += 2.0 * PF
        self.assertAlmostEqual(model_bench.core_parameters(sweep)["LSBXO_F"] / FF, 125.0, places=6)

    def test_falling_pin_fails(self):
        with self.assertRaises(BenchError):
            model_bench.core_parameters(linear_sweep(lsb=-0.1 * PF))

    def test_missing_end_code_fails(self):
        sweep = linear_sweep()
        del sweep["codes"][63]
        with self.assertRaises(BenchError):
            model_bench.core_parameters(sweep)


class Frequency(unittest.TestCase):
    def test_crystal_equation(self):
        # 10 pF a pin with its stray, 5 pF in series, 6 pF with 0.8 and 0.2 across, 8 pF with C0
        core = {"xi": 9.0 * PF, "xo": 9.0 * PF, "across": 0.8 * PF}
        expected = 40.0e6 * math.sqrt(1.0 + 5e-15 / 8e-12)
        self.assertAlmostEqual(model_bench.load_frequency(core) / expected, 1.0, places=12)
        self.assertAlmostEqual((model_bench.load_frequency(core) / 40.0e6 - 1.0) * 1e6, 312.4, delta=0.1)

    def test_pushing_sign_and_size(self):
        low = linear_sweep(vreg=1.164)
        high = linear_sweep(c0=9.99 * PF, vreg=1.2)
        slopes = model_bench.static_pushing(low, high)
        for code, slope in zip((0, 63), slopes):
            ratio = model_bench.load_frequency(high["codes"][code]) / model_bench.load_frequency(low["codes"][code])
            self.assertAlmostEqual(slope, (ratio - 1.0) * 1e6 / 0.036, places=9)
            self.assertGreater(slope, 0.0)
        self.assertGreater(slopes[0], slopes[1])
        self.assertEqual(model_bench.static_pushing(high, low), slopes)

    def test_pushing_needs_two_levels(self):
        with self.assertRaises(BenchError):
            model_bench.static_pushing(linear_sweep(), linear_sweep(c0=9.9 * PF))


class Agreement(unittest.TestCase):
    def test_exact_model_agrees(self):
        sweep = linear_sweep()
        error, code, pin = model_bench.cap_error(model_of(sweep), sweep["codes"])
        self.assertAlmostEqual(error, 0.0, places=9)

    def test_worst_code_and_pin_in_both_orders(self):
        sweep = linear_sweep()
        model = model_of(sweep)
        for first, second in (("xi", "xo"), ("xo", "xi")):
            trial = {code: dict(values) for code, values in model.items()}
            actual_first = sweep["codes"][32][first] + model_bench.PIN_STRAY_F
            actual_second = sweep["codes"][16][second] + model_bench.PIN_STRAY_F
            trial[32][first] = actual_first * 1.03
            trial[16][second] = actual_second * 0.985
            error, code, pin = model_bench.cap_error(trial, sweep["codes"])
            self.assertAlmostEqual(error, 3.0, places=6)
            self.assertEqual((code, pin), (32, first))

    def test_error_is_against_the_ac_value(self):
        # 14.5 pF in the model against 12.5 pF from .ac is 16%, not 13.8%
        sweep = linear_sweep()
        model = model_of(sweep)
        actual = sweep["codes"][5]["xi"] + model_bench.PIN_STRAY_F
        model[5]["xi"] = actual + 0.16 * actual
        self.assertAlmostEqual(model_bench.cap_error(model, sweep["codes"])[0], 16.0, places=6)

    def test_missing_code_fails(self):
        sweep = linear_sweep()
        model = model_of(sweep)
        del model[40]
        with self.assertRaises(BenchError):
            model_bench.cap_error(model, sweep["codes"])
        with self.assertRaises(BenchError):
            model_bench.frequency_error(model, sweep["codes"])

    def test_frequency_error_in_ppm(self):
        sweep = linear_sweep()
        model = model_of(sweep)
        model[7]["load_hz"] *= 1.0 + 2.0e-6
        model[50]["load_hz"] *= 1.0 - 1.0e-6
        error, code = model_bench.frequency_error(model, sweep["codes"])
        self.assertAlmostEqual(error, 2.0, places=6)
        self.assertEqual(code, 7)


class ModelProbe(unittest.TestCase):
    def test_model_functions(self):
        parameters = {"CXI0_F": 9.0 * PF, "LSBXI_F": 0.1 * PF, "CXO0_F": 8.0 * PF, "LSBXO_F": 0.2 * PF,
                      "CXIXO_F": 0.6 * PF, "LSBXIXO_F": -5 * FF, "VREG0_V": 1.2, "PUSH_PPM_PER_V": 3.0,
                      "XO_FUNDAMENTAL": 1.0, "AMPLITUDE_PPM": -2.0, "AMPLITUDE_PUSH_PPM_PER_V": 0.0}
        with tempfile.TemporaryDirectory() as folder:
            table = model_bench.run_model(folder, ROOT, parameters)
        # code 10: xi 11 pF and xo 11 pF with the strays, 0.55 pF of the core across
        row = table[10]
        self.assertAlmostEqual(row["xi"] / PF, 11.0, places=6)
        self.assertAlmostEqual(row["xo"] / PF, 11.0, places=6)
        core = {"xi": 10.0 * PF, "xo": 10.0 * PF, "across": 0.55 * PF}
        self.assertAlmostEqual(row["load_hz"] / model_bench.load_frequency(core), 1.0, places=9)
        self.assertAlmostEqual((row["hz"] / row["load_hz"] - 1.0) * 1e6, -2.0, places=3)
        # xo at 0.6 V: 11 pF of its own and 2.75 pF across with both pins' swings
        current = 2 * math.pi * 40e6 * 0.6 * (11 * PF + 2.75 * PF * 2.0)
        self.assertAlmostEqual(row["motional_a"] / current, 1.0, places=6)
        self.assertAlmostEqual(row["drive_w"] / (15.0 * current ** 2), 1.0, places=6)

    def test_garbled_model_output_fails(self):
        line = "model 0 1e-11 1e-11 4e7 4e7 3e-3 2e-4"
        text = "\n".join(line.replace("model 0", f"model {code}") for code in range(64))
        self.assertEqual(len(model_bench.read_model(text)), 64)
        with self.assertRaises(BenchError):
            model_bench.read_model(text.replace("model 17 1e-11", "model 17 x"))
        with self.assertRaises(BenchError):
            model_bench.read_model(text.replace("model 63", "model 62"))


class Trim(unittest.TestCase):
    def test_residual(self):
        text = "failures = 0\nmisses = 0\nresidual_max_lsb = 0.62\n"
        self.assertAlmostEqual(model_bench.read_residual(text), 0.62)

    def test_missing_or_garbled_residual_fails(self):
        for text in ("failures = 0\n", "residual_max_lsb = x\n", "residual_max_lsb = 0.5\nresidual_max_lsb = 0.7\n"):
            with self.assertRaises(BenchError):
                model_bench.read_residual(text)

    def test_missing_runner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model_bench.run_trim(folder, folder, Path(folder, "parameters.json"))


class StartUp(unittest.TestCase):
    def test_osdi_beside_the_models(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder, "header.spice")
            header.write_text("* tt\n.lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
            text = model_bench.spiceinit(header)
        self.assertIn("osdi /kit/libs.tech/ngspice/osdi/psp103.osdi", text)
        self.assertIn("set num_threads=1", text)

    def test_header_without_models_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder, "header.spice")
            header.write_text("* tt\n.temp 27\n")
            with self.assertRaises(BenchError):
                model_bench.spiceinit(header)


if __name__ == "__main__":
    unittest.main()
