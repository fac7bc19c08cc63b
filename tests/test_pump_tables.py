"""Known answers for the pump table step's window check and blocks.csv rewrite (benches/pump_tables.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import pump_tables as pt  # noqa: E402
from spice import BenchError  # noqa: E402

LINES = ["corner,tt", "i_up_mid_a,7.716695e-05", "hold_ohm,1.000000e+03", "i_dn_mid_a,7.909784e-05",
         "dz_narrow_s,1.150000e-11"]


class Blocks(unittest.TestCase):
    def test_rewrite(self):
        out = pt.rewrite_blocks(LINES, {"i_dn_mid_a": 8.1e-5, "i_up_mid_a": 7.9e-5, "hold_ohm": 1200.0})
        self.assertEqual(out, ["corner,tt", "i_up_mid_a,7.900000e-05", "hold_ohm,1.200000e+03",
                               "i_dn_mid_a,8.100000e-05", "dz_narrow_s,1.150000e-11"])

    def test_rewrite_failures(self):
        with self.assertRaises(BenchError):
            pt.rewrite_blocks(LINES, {"i_z_mid_a": 1e-5})                  # a key the folder lacks
        with self.assertRaises(BenchError):
            pt.rewrite_blocks(LINES + ["hold_ohm,9e2"], {"hold_ohm": 1e3})  # a key twice


class Window(unittest.TestCase):
    def test_window(self):
        pt.check_window(0.1655, 0.4445, 0.165, 0.445)                       # within 1 mV: passes
        for lo, hi in ((0.1665, 0.445), (0.165, 0.4435), (0.175, 0.445), (0.165, 0.455)):
            with self.subTest(lo=lo, hi=hi):
                with self.assertRaises(BenchError):
                    pt.check_window(lo, hi, 0.165, 0.445)


if __name__ == "__main__":
    unittest.main()
