#!/usr/bin/env python3
"""Known-answer tests of benches/h13.py's judge (review H13): the gate on rdiv2's widest false pulse, the
set-up aim, and missing, repeated or garbled figures. The TSPC div2's figures are recorded, never gated."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
import h13  # noqa: E402


def figs(**over):
    base = {"h13_setup_ok": "1", "h13_rdiv2_up_ps": "0", "h13_rdiv2_dn_ps": "0",
            "h13_div2_up_ps": "1167.7", "h13_div2_dn_ps": "0", "h13_rdiv2_up_peak_mv": "4.1",
            "h13_rdiv2_dn_peak_mv": "1.1", "h13_div2_up_peak_mv": "665", "h13_div2_dn_peak_mv": "0.9"}
    base.update(over)
    return [(k, v) for k, v in base.items() if v is not None]


class Judge(unittest.TestCase):
    def test_clean_passes_and_records_the_old_lane(self):
        ok, worst, name, rec, why = h13.judge(figs())
        self.assertTrue(ok, why)
        self.assertEqual(worst, 0.0)
        self.assertAlmostEqual(rec, 1167.7)

    def test_worst_of_up_and_dn_in_both_orders(self):
        ok, worst, name, _, _ = h13.judge(figs(h13_rdiv2_up_ps="3.5", h13_rdiv2_dn_ps="1.0"))
        self.assertFalse(ok)
        self.assertEqual((worst, name), (3.5, "h13_rdiv2_up_ps"))
        ok, worst, name, _, _ = h13.judge(figs(h13_rdiv2_up_ps="1.0", h13_rdiv2_dn_ps="3.5"))
        self.assertFalse(ok)
        self.assertEqual((worst, name), (3.5, "h13_rdiv2_dn_ps"))
        ok, worst, name, _, _ = h13.judge(figs(h13_rdiv2_up_ps="1.5", h13_rdiv2_dn_ps="0.5"))
        self.assertTrue(ok)
        self.assertEqual((worst, name), (1.5, "h13_rdiv2_up_ps"))

    def test_limit_edge(self):
        self.assertTrue(h13.judge(figs(h13_rdiv2_dn_ps="2.0"))[0])
        self.assertFalse(h13.judge(figs(h13_rdiv2_dn_ps="2.01"))[0])
        self.assertFalse(h13.judge(figs(h13_rdiv2_up_ps="4.0"))[0])   # twice the limit

    def test_old_lane_is_not_gated(self):
        self.assertTrue(h13.judge(figs(h13_div2_dn_ps="500"))[0])

    def test_setup_missed_fails(self):
        ok, _, _, _, why = h13.judge(figs(h13_setup_ok="0"))
        self.assertFalse(ok)
        self.assertIn("set-up", why)

    def test_missing_garbled_repeated_fail(self):
        self.assertFalse(h13.judge(figs(h13_rdiv2_dn_ps=None))[0])
        self.assertFalse(h13.judge(figs(h13_div2_up_ps=None))[0])
        self.assertFalse(h13.judge(figs(h13_rdiv2_up_ps="abc"))[0])
        self.assertFalse(h13.judge(figs(h13_rdiv2_up_ps="nan"))[0])
        self.assertFalse(h13.judge(figs(h13_setup_ok=None))[0])
        self.assertFalse(h13.judge(figs() + [("h13_rdiv2_up_ps", "0")])[0])
        self.assertFalse(h13.judge([])[0])


if __name__ == "__main__":
    unittest.main()
