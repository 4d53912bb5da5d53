# ----------------------------------------------------------------------------
# test_flow_bench.py   report reading of the flow bench
# ----------------------------------------------------------------------------
import io
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench as fb  # noqa: E402


class CornerSlacks(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "flow_corners.rpt").read_text()

    def test_known_report(self):
        slacks = fb.corner_slacks(self.text)
        self.assertEqual(slacks[("slow", "setup")], 19.3855)
        self.assertEqual(slacks[("slow", "hold")], -0.042)
        self.assertEqual(slacks[("fast", "setup")], 19.7514)
        self.assertEqual(slacks[("fast", "hold")], 0.1261)
        self.assertEqual(fb.worst_slack(slacks), -0.042)

    def test_routing_section_is_no_slack(self):
        slacks = fb.corner_slacks(self.text)
        self.assertEqual(len(slacks), 4)
        self.assertEqual(fb.routing_counts(self.text), {"antenna_nets": 1, "unrouted_nets": 0})

    def test_garbled_slack_fails(self):
        with self.assertRaises(fb.FlowError):
            fb.corner_slacks((CASES / "flow_corners_garbled.rpt").read_text())

    def test_empty_table_fails(self):
        text = self.text.replace("==== fast hold\n", "==== fast hold\nNo paths found.\n")
        with self.assertRaises(fb.FlowError):
            fb.corner_slacks(text)

    def test_missing_corner_fails(self):
        slacks = fb.corner_slacks(self.text.split("==== fast hold")[0])
        with self.assertRaises(fb.FlowError):
            fb.worst_slack(slacks)


class WorstSlack(unittest.TestCase):
    def test_slow_worse(self):
        slacks = {("slow", "setup"): 0.8, ("slow", "hold"): 0.3, ("fast", "setup"): 1.5, ("fast", "hold"): 0.6}
        self.assertEqual(fb.worst_slack(slacks), 0.3)

    def test_fast_worse(self):
        slacks = {("slow", "setup"): 1.5, ("slow", "hold"): 0.6, ("fast", "setup"): 0.8, ("fast", "hold"): 0.3}
        self.assertEqual(fb.worst_slack(slacks), 0.3)

    def test_setup_worse_than_hold(self):
        slacks = {("slow", "setup"): -0.2, ("slow", "hold"): 0.1, ("fast", "setup"): 0.4, ("fast", "hold"): 0.1}
        self.assertEqual(fb.worst_slack(slacks), -0.2)


class RoutingChecks(unittest.TestCase):
    def test_known_drc_report(self):
        self.assertEqual(fb.drc_count((CASES / "flow_route_drc.rpt").read_text()), 2)

    def test_empty_drc_report_is_clean(self):
        self.assertEqual(fb.drc_count(""), 0)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(fb.FlowError):
            fb.drc_count("Metal Spacing at (1.06, 75.70)\n")

    def test_missing_count_fails(self):
        with self.assertRaises(fb.FlowError):
            fb.routing_counts("==== routing\nantenna_nets 0\n")
        with self.assertRaises(fb.FlowError):
            fb.routing_counts("antenna_nets x\nunrouted_nets 0\n")


class Derate(unittest.TestCase):
    def test_known_sdc(self):
        self.assertEqual(fb.derate_pct((CASES / "flow_final.sdc").read_text()), 5)

    def test_smaller_side_taken(self):
        self.assertEqual(fb.derate_pct("set_timing_derate -early 0.97\nset_timing_derate -late 1.05\n"), 3)
        self.assertEqual(fb.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.02\n"), 2)

    def test_wrong_direction_is_negative(self):
        self.assertEqual(fb.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 0.95\n"), -5)

    def test_cell_derate_alone_leaves_nets_bare(self):
        sdc = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
        self.assertEqual(fb.derate_pct(sdc), 0)

    def test_continued_line(self):
        sdc = "set_timing_derate -early \\\n    0.9500\nset_timing_derate -late 1.0500\n"
        self.assertEqual(fb.derate_pct(sdc), 5)

    def test_garbled_derate_fails(self):
        with self.assertRaises(fb.FlowError):
            fb.derate_pct("set_timing_derate -early 0.95.0\n")


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.reports = self.work / "reports" / fb.STAGE
        self.results = self.work / "results" / fb.STAGE
        self.reports.mkdir(parents=True)
        self.results.mkdir(parents=True)
        shutil.copy(CASES / "flow_corners.rpt", self.reports / "6_corners.rpt")
        shutil.copy(CASES / "flow_route_drc.rpt", self.reports / "5_route_drc.rpt")
        shutil.copy(CASES / "flow_final.sdc", self.results / "6_final.sdc")
        (self.results / "6_final.odb").write_bytes(b"\0")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_tree(self):
        found = fb.figures(self.work, log=io.StringIO())
        self.assertEqual(found, {"worst_slack_ns": -0.042, "derate_pct": 5, "violations": 3})

    def test_missing_report_fails(self):
        for path in (self.reports / "5_route_drc.rpt", self.results / "6_final.sdc", self.results / "6_final.odb"):
            with self.subTest(path=path.name):
                saved = path.read_bytes()
                path.unlink()
                with self.assertRaises(fb.FlowError):
                    fb.figures(self.work, log=io.StringIO())
                path.write_bytes(saved)


if __name__ == "__main__":
    unittest.main()
