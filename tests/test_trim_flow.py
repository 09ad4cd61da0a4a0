import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_flow"
sys.path.insert(0, str(ROOT / "benches"))
import trim_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


class Routing(unittest.TestCase):
    def test_last_count_of_the_log(self):
        self.assertEqual(trim_flow.route_violations(case("route.log"), ""), 0)

    def test_report_entries_count_when_more(self):
        self.assertEqual(trim_flow.route_violations(case("route.log"), case("route_drc.rpt")), 2)

    def test_log_without_count_fails(self):
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n", "")

    def test_antenna_takes_the_last_check(self):
        self.assertEqual(trim_flow.antenna_violations(case("route.log")), 3)

    def test_antenna_missing_fails(self):
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.antenna_violations("[INFO ANT-0002] Found 1 net violations.\n")


class Drc(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(trim_flow.drc_violations(case("drc_clean.lyrdb")), (0, 0))

    def test_rules_and_density_apart(self):
        self.assertEqual(trim_flow.drc_violations(case("drc_markers.lyrdb")), (2, 3))

    def test_marker_without_category_fails(self):
        text = case("drc_markers.lyrdb").replace("<category>'M1.b'</category>", "", 1)
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.drc_violations(text)

    def test_truncated_report_fails(self):
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.drc_violations(case("drc_markers.lyrdb")[:300])

    def test_other_xml_fails(self):
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.drc_violations("<html><items/></html>")


class Timing(unittest.TestCase):
    def test_worst_of_setup_and_hold(self):
        self.assertAlmostEqual(trim_flow.worst_slack(case("slack.rpt")), 0.0944)
        self.assertAlmostEqual(trim_flow.worst_slack("hold_slack_ns 3.5\nsetup_slack_ns -0.25\n"), -0.25)

    def test_missing_or_garbled_slack_fails(self):
        for text in ("setup_slack_ns 2.7\n", "setup_slack_ns 2.7\nhold_slack_ns INF?\n", ""):
            with self.assertRaises(trim_flow.ReportError):
                trim_flow.worst_slack(text)

    def test_setup_warnings(self):
        self.assertEqual(trim_flow.setup_warnings(""), 0)
        text = ("Warning: There are 2 output ports missing set_output_delay.\n  code[0]\n  code[1]\n"
                "Warning: There are 1 unclocked register/latch pins.\n  gate_xo[0]/CLK\n")
        self.assertEqual(trim_flow.setup_warnings(text), 2)

    def test_derate(self):
        self.assertAlmostEqual(trim_flow.derate_pct(case("applied.sdc")), 5.0, places=6)

    def test_least_derate_binds(self):
        text = case("applied.sdc").replace("-late 1.0500", "-late 1.0300")
        self.assertAlmostEqual(trim_flow.derate_pct(text), 3.0, places=6)
        text = case("applied.sdc").replace("-early 0.9500", "-early 0.9000")
        self.assertAlmostEqual(trim_flow.derate_pct(text), 5.0, places=6)

    def test_derate_on_cells_only_leaves_nets_at_zero(self):
        text = case("applied.sdc").replace("-early", "-cell_delay -early").replace("-late", "-cell_delay -late")
        self.assertEqual(trim_flow.derate_pct(text), 0.0)

    def test_no_derate_reads_zero(self):
        text = "\n".join(line for line in case("applied.sdc").splitlines() if "derate" not in line)
        self.assertEqual(trim_flow.derate_pct(text), 0.0)

    def test_constraints_without_clock_fail(self):
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.derate_pct("set_timing_derate -late 1.05\n")


class Area(unittest.TestCase):
    def test_die(self):
        text = "VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 230755 120400 ) ;\n"
        self.assertEqual(trim_flow.die_um(text), (230.755, 120.4))

    def test_die_missing_fails(self):
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.die_um("UNITS DISTANCE MICRONS 1000 ;\n")


class Power(unittest.TestCase):
    def test_total_and_leakage(self):
        total, leakage = trim_flow.total_power_w(case("power.rpt"))
        self.assertAlmostEqual(total, 7.837883e-05)
        self.assertAlmostEqual(leakage, 2.136051e-07)

    def test_missing_total_fails(self):
        text = "\n".join(line for line in case("power.rpt").splitlines() if not line.startswith("Total"))
        with self.assertRaises(trim_flow.ReportError):
            trim_flow.total_power_w(text)


if __name__ == "__main__":
    unittest.main()
