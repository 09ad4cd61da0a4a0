import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_run  # noqa: E402
import trim_reset  # noqa: E402

TARGET_HZ = 40.0e6


def falling_table(top=40.0e6 + 3200.0, step=50.0):
    """Frequencies that fall by a fixed step per code."""
    return [top - step * code for code in range(trim_run.CODES)]


def log_text(table, results):
    lines = ["case test scenario trim", "- Verilator: some banner"]
    lines += [f"table {code} {value:.6f}" for code, value in enumerate(table)]
    lines += [f"result {key} {value}" for key, value in results.items()]
    return "\n".join(lines) + "\n"


def passing_results(code, table, **changes):
    results = {
        "untrimmed_code": 0, "untrimmed_fuse_code": 0, "done": 1, "busy": 0, "fail": 0, "range": 0,
        "searched_code": code, "busy_starts": 1, "trim_cycles": 8523845, "held_code": code, "held_done": 1,
        "pulses": 1, "pulse_cycles": trim_run.PULSE_CYCLES, "pulse_data": code, "setup_cycles": 16,
        "data_moves": 1, "data_moves_in_pulse": 0, "fuse_code": code, "fused_code": code,
        "fused_hz": table[code], "target_hz": TARGET_HZ, "finished": 1,
    }
    results.update(changes)
    return results


def case(outcome="pass", scenario="trim", end_code=None, count=trim_run.TARGET_COUNT):
    return {"name": "test", "scenario": scenario, "offset_ppm": 0.0, "target_count": count,
            "outcome": outcome, "end_code": end_code}


class Reading(unittest.TestCase):
    def test_known_log(self):
        table = falling_table()
        frequencies, results = trim_run.parse_log(log_text(table, passing_results(20, table)))
        self.assertEqual(len(frequencies), 64)
        self.assertAlmostEqual(frequencies[63], table[63], places=5)
        self.assertEqual(results["searched_code"], 20)

    def test_unfinished_run_fails(self):
        table = falling_table()
        results = passing_results(20, table)
        del results["finished"]
        with self.assertRaises(trim_run.TrimError):
            trim_run.parse_log(log_text(table, results))

    def test_garbled_line_fails(self):
        table = falling_table()
        text = log_text(table, passing_results(20, table)).replace("result fail 0", "result fail x")
        with self.assertRaises(trim_run.TrimError):
            trim_run.parse_log(text)

    def test_short_table_fails(self):
        table = falling_table()
        text = log_text(table, passing_results(20, table)).replace("table 17 ", "tabel 17 ")
        with self.assertRaises(trim_run.TrimError):
            trim_run.parse_log(text)

    def test_rising_table_fails(self):
        table = list(reversed(falling_table()))
        with self.assertRaises(trim_run.TrimError):
            trim_run.parse_log(log_text(table, passing_results(20, table)))

    def test_missing_result_fails(self):
        table = falling_table()
        results = passing_results(20, table)
        del results["held_code"]
        with self.assertRaises(trim_run.TrimError):
            trim_run.check_keys(results, "trim")

    def test_params(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "params.json")
            path.write_text(json.dumps({"CM_F": 5e-15, "FS_HZ": 40000000}))
            self.assertEqual(trim_run.read_params(path)["FS_HZ"], 40000000)
            for bad in ('{"CM": 5e-15}', '{"CM_F": "5f"}', '{"CM_F": true}', '[1, 2]', '{"CM_F": '):
                path.write_text(bad)
                with self.assertRaises(trim_run.TrimError, msg=bad):
                    trim_run.read_params(path)
            with self.assertRaises(trim_run.TrimError):
                trim_run.read_params(Path(folder, "absent.json"))


class Judging(unittest.TestCase):
    def test_step_and_ideal_code(self):
        # target 3.3 steps below code 0: between codes 3 and 4, nearer to 3
        table = falling_table(top=TARGET_HZ + 165.0, step=50.0)
        self.assertAlmostEqual(trim_run.local_step(table, TARGET_HZ), 50.0)
        self.assertEqual(trim_run.ideal_code(table, TARGET_HZ), 3)
        self.assertAlmostEqual(trim_run.residual_lsb(table, 3, TARGET_HZ), 0.3)
        self.assertAlmostEqual(trim_run.residual_lsb(table, 4, TARGET_HZ), 0.7)
        self.assertAlmostEqual(trim_run.residual_lsb(table, 1, TARGET_HZ), 2.3)

    def test_local_step_follows_the_target(self):
        # steps shrink with code, as the pulling curve's do
        table = [TARGET_HZ + 4000.0 - 80.0 * code + 0.5 * code * code for code in range(64)]
        step_low = trim_run.local_step(table, table[2] - 1.0)
        step_high = trim_run.local_step(table, table[60] - 1.0)
        self.assertAlmostEqual(step_low, table[2] - table[3])
        self.assertAlmostEqual(step_high, table[60] - table[61])
        self.assertGreater(step_low, step_high)

    def test_end_steps_beyond_the_range(self):
        table = falling_table()
        self.assertAlmostEqual(trim_run.local_step(table, table[0] + 500.0), table[0] - table[1])
        self.assertAlmostEqual(trim_run.local_step(table, table[63] - 500.0), table[62] - table[63])
        self.assertEqual(trim_run.ideal_code(table, table[0] + 500.0), 0)
        self.assertEqual(trim_run.ideal_code(table, table[63] - 500.0), 63)

    def test_offset_places_target(self):
        table = falling_table(step=50.0)
        offset = trim_run.offset_for(table, 10.5, TARGET_HZ)
        scaled = [value * (1.0 + 1.0e-6 * offset) for value in table]
        self.assertAlmostEqual((scaled[10] + scaled[11]) / 2.0, TARGET_HZ, delta=1e-3)
        self.assertGreater(trim_run.interpolate(table, -2.0), table[0])
        self.assertLess(trim_run.interpolate(table, 65.0), table[63])

    def test_good_trim_passes(self):
        table = falling_table(top=TARGET_HZ + 165.0)
        verdict = trim_run.judge(case(), table, passing_results(3, table))
        self.assertEqual(verdict["failed"], [])
        self.assertFalse(verdict["miss"])
        self.assertAlmostEqual(verdict["residual_lsb"], 0.3)

    def test_far_code_is_a_miss(self):
        table = falling_table(top=TARGET_HZ + 165.0)
        verdict = trim_run.judge(case(), table, passing_results(5, table))
        self.assertTrue(verdict["miss"])
        self.assertAlmostEqual(verdict["residual_lsb"], 1.7)

    def test_wrong_fuse_code_fails(self):
        table = falling_table(top=TARGET_HZ + 165.0)
        results = passing_results(3, table, fuse_code=2, fused_code=2, fused_hz=table[2])
        self.assertIn("fuse_code", trim_run.judge(case(), table, results)["failed"])

    def test_unexpected_fail_flag_fails(self):
        table = falling_table(top=TARGET_HZ + 165.0)
        results = passing_results(3, table, fail=1, pulses=0, data_moves=0, fuse_code=0, fused_code=0)
        del results["fused_hz"]
        verdict = trim_run.judge(case(), table, results)
        self.assertIn("flags", verdict["failed"])
        self.assertIn("pulse", verdict["failed"])
        self.assertTrue(verdict["miss"])

    def test_range_end(self):
        table = falling_table(top=TARGET_HZ - 500.0)
        results = passing_results(0, table, fail=1, range=1, pulses=0, data_moves=0, fuse_code=0, fused_code=0)
        del results["fused_hz"]
        self.assertEqual(trim_run.judge(case("range", end_code=0), table, results)["failed"], [])
        self.assertIn("end_code", trim_run.judge(case("range", end_code=63), table, results)["failed"])
        results["pulses"] = 1
        self.assertIn("no_pulse", trim_run.judge(case("range", end_code=0), table, results)["failed"])

    def test_partial_code_must_be_rejected(self):
        table = falling_table(top=TARGET_HZ + 2250.0)
        partial = passing_results(45, table, done=0, fuse_code=40, fused_code=40, fused_hz=table[40],
                                  interrupted_pulse_cycles=2048)
        del partial["held_code"], partial["held_done"]
        self.assertEqual(trim_run.judge(case("partial", "reset_pulse"), table, partial)["failed"], [])
        whole = dict(partial, fuse_code=45, fused_code=45, fused_hz=table[45])
        self.assertIn("partial_rejected", trim_run.judge(case("partial", "reset_pulse"), table, whole)["failed"])
        unpulsed = dict(partial, fail=1, pulses=0, data_moves=0, fuse_code=0, fused_code=0,
                        interrupted_pulse_cycles=0)
        del unpulsed["fused_hz"]
        trim_run.check_keys(unpulsed, "reset_pulse")
        failed = trim_run.judge(case("partial", "reset_pulse"), table, unpulsed)["failed"]
        self.assertIn("partial_rejected", failed)
        self.assertIn("pulse", failed)

    def test_restarted_search_fails(self):
        table = falling_table(top=TARGET_HZ + 165.0)
        results = passing_results(3, table, busy_starts=2, trim_cycles=trim_run.TRIM_CYCLES_MAX + (1 << 20))
        failed = trim_run.judge(case(scenario="start_busy"), table, results)["failed"]
        self.assertIn("busy_starts", failed)
        self.assertIn("trim_cycles", failed)

    def test_worst_residual_in_both_orders(self):
        low = {"failed": [], "miss": False, "outcome": "pass", "residual_lsb": 0.3}
        high = {"failed": ["flags"], "miss": True, "outcome": "pass", "residual_lsb": 1.4}
        other = {"failed": ["no_pulse", "flags"], "miss": False, "outcome": "range", "residual_lsb": 9.0}
        for entries in ([low, high, other], [other, high, low]):
            failures, misses, worst = trim_run.summarise(entries)
            self.assertEqual(failures, 3)
            self.assertEqual(misses, 1)
            self.assertAlmostEqual(worst, 1.4)


class ResetReading(unittest.TestCase):
    TEXT = "samples = 1623063\ncode_steps = 3\nunknown_outputs = 2\nunknown output bit 7\ntrim_reset finished\n"

    def test_known_output(self):
        figures = trim_reset.parse(self.TEXT)
        self.assertEqual(figures["unknown_outputs"], 2)
        self.assertEqual(figures["samples"], 1623063)

    def test_unfinished_fails(self):
        with self.assertRaises(trim_reset.ResetError):
            trim_reset.parse(self.TEXT.replace("trim_reset finished\n", ""))

    def test_garbled_or_missing_fails(self):
        for text in (self.TEXT.replace("= 2", "= x"), self.TEXT.replace("unknown_outputs = 2\n", ""),
                     self.TEXT.replace("code_steps = 3", "code_steps = 1")):
            with self.assertRaises(trim_reset.ResetError):
                trim_reset.parse(text)


if __name__ == "__main__":
    unittest.main()
