#!/usr/bin/env python3
"""Known-answer tests of bench flow's report readers (flow/flow.py) on tests/cases/flow."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class Slack(unittest.TestCase):
    def test_known(self):
        setup, hold = flow.worst_slacks_ns(case("finish.rpt"), "finish.rpt")
        self.assertAlmostEqual(setup, -0.0125, places=6)
        self.assertAlmostEqual(hold, 0.01897, places=6)

    def test_worst_in_either_order(self):
        text = case("finish.rpt")
        a, b = "                                 25.00   slack (MET)", "                                 18.97   slack (MET)"
        swapped = text.replace(a, "@@").replace(b, a).replace("@@", b)
        self.assertNotEqual(swapped, text)
        self.assertAlmostEqual(flow.worst_slacks_ns(swapped, "x")[1], 0.01897, places=6)
        c, d = "                                -12.50   slack (VIOLATED)", "                                 30.00   slack (MET)"
        swapped = text.replace(c, "@@").replace(d, c).replace("@@", d)
        self.assertAlmostEqual(flow.worst_slacks_ns(swapped, "x")[0], -0.0125, places=6)

    def test_missing_section_fails(self):
        text = case("finish.rpt").replace("finish report_checks -path_delay min", "finish something else")
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks_ns(text, "x")
        text = case("finish.rpt").replace("finish report_worst_slack", "finish report_wns")
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks_ns(text, "x")

    def test_garbled_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks_ns(case("finish.rpt").replace("worst slack max -12.50", "worst slack max n/a"), "x")
        text = case("finish.rpt").replace("25.00   slack (MET)", "x").replace("18.97   slack (MET)", "y")
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks_ns(text, "x")

    def test_setup_disagreement_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slacks_ns(case("finish.rpt").replace("worst slack max -12.50", "worst slack max 5.00"), "x")


class Drc(unittest.TestCase):
    def test_known(self):
        self.assertEqual(flow.drc_count(case("route.log"), case("route_drc.rpt"), "l", "r"), 2)
        clean = case("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
        self.assertEqual(flow.drc_count(clean, "", "l", "r"), 0)

    def test_disagreement_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_count(case("route.log"), "", "l", "r")

    def test_unfinished_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_count(case("route.log").replace("Complete detail routing.", ""), case("route_drc.rpt"),
                           "l", "r")
        with self.assertRaises(flow.FlowError):
            flow.drc_count("", "", "l", "r")


class Other(unittest.TestCase):
    def test_power(self):
        self.assertAlmostEqual(flow.power_mw(case("power.log"), "p"), 0.275, places=6)
        with self.assertRaises(flow.FlowError):
            flow.power_mw(case("power.log").replace("Total  ", "Sum    "), "p")
        with self.assertRaises(flow.FlowError):
            flow.power_mw(case("power.log").replace("2.75e-04", "nan"), "p")

    def test_periods(self):
        sdc = case("final.sdc")
        self.assertEqual(flow.clock_period_ns(sdc, "ref_clk", "s"), 4.0)
        self.assertEqual(flow.clock_period_ns(sdc, "div_clk", "s"), 2.5)
        with self.assertRaises(flow.FlowError):
            flow.clock_period_ns(sdc.replace("div_clk", "dclk"), "div_clk", "s")

    def test_area_and_cells(self):
        self.assertEqual(flow.area(case("report.log"), "a"), (334.0, 45.0))
        with self.assertRaises(flow.FlowError):
            flow.area("Design area um^2", "a")
        self.assertEqual(flow.cells(case("metrics.json"), "m"), 2913)
        for bad in ("{", "{}", '{"finish__design__instance__count__stdcell": 0}'):
            with self.assertRaises(flow.FlowError):
                flow.cells(bad, "m")

    def test_missing_file_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.read(os.path.join(CASES, "no-such-report.rpt"))


class Stages(unittest.TestCase):
    def test_step_time(self):
        self.assertEqual(flow.step_time(case("steps/3_3_place_gp.log")), (18.63, 17.99 + 0.63))
        wall, cpu = flow.step_time(case("steps/5_2_route.log"))
        self.assertAlmostEqual(wall, 17 * 60 + 44.80, places=6)
        self.assertAlmostEqual(cpu, 978.99 + 36.12, places=6)
        self.assertIsNone(flow.step_time(case("steps/7_power_typ.log")))
        self.assertEqual(flow.hms("1:02:03.5"), 3723.5)

    def test_route_steps(self):
        self.assertEqual(flow.route_steps(case("steps/5_2_route.log")),
                         [("pin access", None, 72.0), ("0th optimization", 638, 250.0),
                          ("1st optimization", 74, 271.0)])

    def test_table(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            out = os.path.join(d, "stages.txt")
            flow.write_stages(os.path.join(CASES, "steps"), out, [("finish (flow.log)", 1100.0, 1050.0)])
            with open(out) as f:
                text = f.read()
        self.assertIn("finish (flow.log)            1100.0   1050.0", text)
        self.assertIn("7_power_typ                       -        -  (no time in its log)", text)
        self.assertIn("steps total                  1083.4   1033.7", text)
        self.assertIn("1st optimization                  271  74 violations after", text)


if __name__ == "__main__":
    unittest.main()
