import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import flow
from common import BenchError

CASES = Path(__file__).resolve().parents[1] / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class CornerSlackTest(unittest.TestCase):
    def test_known_answer(self):
        slacks = flow.corner_slacks(case("corners.rpt"))
        self.assertEqual(slacks["slow", "max"], 0.4310)
        self.assertEqual(slacks["slow", "min"], 0.1207)
        self.assertEqual(slacks["fast", "max"], -0.2130)
        self.assertEqual(slacks["fast", "min"], 0.0512)

    def test_worst_group_in_both_orders(self):
        later = ["Group Slack", "-----", "path delay 5.9124", "ckr 0.4310"]
        earlier = ["Group Slack", "-----", "ckr 0.4310", "path delay 5.9124"]
        self.assertEqual(flow.worst_group_slack(later, "x"), 0.4310)
        self.assertEqual(flow.worst_group_slack(earlier, "x"), 0.4310)

    def test_missing_section_fails(self):
        with self.assertRaises(BenchError):
            flow.corner_slacks(case("corners_missing.rpt"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(BenchError):
            flow.corner_slacks(case("corners_garbled.rpt"))

    def test_table_without_groups_fails(self):
        with self.assertRaises(BenchError):
            flow.worst_group_slack(["Group Slack", "-----"], "x")


class CodeClockTest(unittest.TestCase):
    def test_latest_insertion(self):
        self.assertEqual(flow.code_clock_insertion(case("corners.rpt")), 0.0934)

    def test_missing_section_fails(self):
        with self.assertRaises(BenchError):
            flow.code_clock_insertion(case("corners_no_insertion.rpt"))


class ViolationTest(unittest.TestCase):
    def test_route_report_counts_blocks(self):
        self.assertEqual(flow.route_violations(case("route_drc.rpt")), 2)

    def test_empty_route_report_is_clean(self):
        self.assertEqual(flow.route_violations(case("route_drc_clean.rpt")), 0)

    def test_garbled_route_report_fails(self):
        with self.assertRaises(BenchError):
            flow.route_violations(case("route_drc_garbled.rpt"))

    def test_router_log_count(self):
        self.assertEqual(flow.router_violations(case("route.log")), 2)

    def test_router_log_without_count_fails(self):
        with self.assertRaises(BenchError):
            flow.router_violations(case("route_no_summary.log"))

    def test_antenna_summary(self):
        self.assertEqual(flow.antenna_violations(case("route.log")), 3)

    def test_missing_antenna_summary_fails(self):
        with self.assertRaises(BenchError):
            flow.antenna_violations(case("route_no_summary.log"))

    def test_drc_count(self):
        self.assertEqual(flow.drc_count(case("drc_count.rpt")), 0)

    def test_garbled_drc_count_fails(self):
        with self.assertRaises(BenchError):
            flow.drc_count(case("drc_count_garbled.rpt"))


class PowerTest(unittest.TestCase):
    def test_known_answer(self):
        power = flow.corner_power(case("finish.rpt"))
        self.assertAlmostEqual(power["slow"], 1.20e-03)
        self.assertAlmostEqual(power["fast"], 2.65e-03)

    def test_missing_corner_fails(self):
        with self.assertRaises(BenchError):
            flow.corner_power(case("finish_one_corner.rpt"))

    def test_garbled_total_fails(self):
        with self.assertRaises(BenchError):
            flow.corner_power(case("finish_garbled.rpt"))


class ResultsTest(unittest.TestCase):
    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        reports = self.work / "reports" / flow.RUN_FOLDER
        logs = self.work / "logs" / flow.RUN_FOLDER
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        for source, target in (("corners.rpt", reports / "6_corners.rpt"), ("finish.rpt", reports / "6_finish.rpt"),
                               ("route_drc.rpt", reports / "5_route_drc.rpt"), ("route.log", logs / "5_2_route.log"),
                               ("drc_count.rpt", reports / "6_drc_count.rpt")):
            shutil.copy(CASES / source, target)
        self.reports = reports

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_known_answer(self):
        found = flow.results(self.work)
        self.assertEqual(found["violations"], 5)
        self.assertEqual(found["slack_slow_ns"], 0.1207)
        self.assertEqual(found["slack_fast_ns"], -0.2130)
        self.assertAlmostEqual(found["logic_power_mw"], 2.65)
        self.assertAlmostEqual(found["code_clock_insertion_ps"], 93.4)

    def test_missing_report_fails(self):
        (self.reports / "6_drc_count.rpt").unlink()
        with self.assertRaises(BenchError):
            flow.results(self.work)

    def test_route_report_against_log_fails(self):
        (self.reports / "5_route_drc.rpt").write_text("")
        with self.assertRaises(BenchError):
            flow.results(self.work)


if __name__ == "__main__":
    unittest.main()
