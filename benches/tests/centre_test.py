#!/usr/bin/env python3
"""Known-answer tests of benches/centre.py's offset (review H10): sign, T_vco/8 at 4 and 5 GHz, bad input."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
import centre  # noqa: E402
from spice import BenchError  # noqa: E402


class Offset(unittest.TestCase):
    def test_sign_and_scale(self):
        off, t8, ok = centre.centre_offset(80e-12, 50e-12, 5e9)
        self.assertAlmostEqual(off, 30e-12)
        self.assertAlmostEqual(t8, 25e-12)
        self.assertFalse(ok)
        off, t8, ok = centre.centre_offset(50e-12, 80e-12, 5e9)
        self.assertAlmostEqual(off, -30e-12)
        self.assertFalse(ok)

    def test_period_sets_the_bound(self):
        off, t8, ok = centre.centre_offset(80e-12, 50e-12, 4e9)
        self.assertAlmostEqual(t8, 31.25e-12)
        self.assertTrue(ok)
        self.assertTrue(centre.centre_offset(56e-12, 57e-12, 5e9)[2])
        self.assertTrue(centre.centre_offset(75e-12, 50e-12, 5e9)[2])     # on the bound
        self.assertFalse(centre.centre_offset(50e-12, 100e-12, 5e9)[2])   # twice it

    def test_bad_input_fails(self):
        for args in ((float("nan"), 5e-11, 5e9), (5e-11, None, 5e9), (5e-11, 5e-11, 0.0)):
            with self.assertRaises(BenchError):
                centre.centre_offset(*args)


class Frequency(unittest.TestCase):
    def test_known_period_after_start_up(self):
        c = [0.5e-9, 1.0e-9] + [2.05e-9 + 200e-12 * k for k in range(40)]    # start-up crossings ignored
        self.assertAlmostEqual(centre.ring_frequency(c) / 5e9, 1.0, places=9)
        c = [2.05e-9 + 250e-12 * k for k in range(40)]
        self.assertAlmostEqual(centre.ring_frequency(c) / 4e9, 1.0, places=9)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(BenchError):
            centre.ring_frequency([2.1e-9 + 200e-12 * k for k in range(5)])


if __name__ == "__main__":
    unittest.main()
