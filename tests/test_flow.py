"""Tests of the flow bench's timing and route-check parsing on stored tool output."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def slacks(name):
    return flow.worst_slacks((CASES / name).read_text())


def violations(log, report):
    return flow.route_violations((CASES / log).read_text(), (CASES / report).read_text())


class TimingReportTest(unittest.TestCase):

    def test_known_report(self):
        # OpenSTA at the fast corner: two path groups in each section
        setup, hold = slacks("flow_sta_fast.log")
        self.assertEqual(setup, 78.9806)
        self.assertEqual(hold, 0.1026)

    def test_worst_in_either_order(self):
        self.assertEqual(slacks("flow_sta_swapped.log"), (78.9806, 0.1026))

    def test_negative_slack_kept(self):
        self.assertEqual(slacks("flow_sta_violated.log"), (78.9806, -0.0374))

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "unparsed slack"):
            slacks("flow_sta_garbled.log")

    def test_truncated_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "no end mark"):
            slacks("flow_sta_truncated.log")

    def test_section_without_paths_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "no hold slack"):
            slacks("flow_sta_no_hold.log")

    def test_empty_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks("")


class RouteCheckTest(unittest.TestCase):

    def test_clean_layout(self):
        self.assertEqual(violations("flow_route_clean.log", "flow_drc_clean.rpt"), 0)

    def test_markers_counted(self):
        # two flops moved by 0.46 um on the routed block
        self.assertEqual(violations("flow_route_markers.log", "flow_drc_markers.rpt"), 15)

    def test_antenna_nets_added(self):
        self.assertEqual(violations("flow_route_antenna.log", "flow_drc_clean.rpt"), 3)

    def test_cut_report_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "entries against 15 markers"):
            violations("flow_route_markers.log", "flow_drc_cut.rpt")

    def test_missing_antenna_count_fails(self):
        with self.assertRaisesRegex(flow.FlowError, "antenna"):
            violations("flow_route_no_antenna.log", "flow_drc_clean.rpt")

    def test_missing_marker_count_fails(self):
        log = (CASES / "flow_route_clean.log").read_text().replace("drc markers 0", "")
        with self.assertRaisesRegex(flow.FlowError, "marker count"):
            flow.route_violations(log, "")


if __name__ == "__main__":
    unittest.main()
