"""Known answers for the detector step's codes at each band and its table writer (benches/characterise.py)."""
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import characterise as ch  # noqa: E402
from spice import BenchError  # noqa: E402

# band_typ for N = 16..20 and pw for offsets +5..-4
TRIM = ({16: 8, 17: 9, 18: 10, 19: 10, 20: 11},
        {5: 1, 4: 0, 3: 7, 2: 6, 1: 5, 0: 4, -1: 3, -2: 2, -3: 1, -4: 0})


class Codes(unittest.TestCase):
    def test_trim_code_saturates(self):
        self.assertEqual([ch.trim_code(TRIM, b, 16) for b in (2, 4, 8, 12, 13, 15)], [0, 0, 4, 0, 1, 1])

    def test_offsets_either_side(self):
        self.assertEqual(ch.band_codes(10, [18], TRIM), [3, 4, 5])          # offsets -1, 0, +1
        self.assertEqual(ch.band_codes(10, [19, 18], TRIM), [3, 4, 5])      # the same offsets, either order

    def test_two_n_in_one_band(self):
        self.assertEqual(ch.band_codes(10, [16, 20], TRIM), [2, 3, 4, 5, 6, 7])   # offsets +1..+3 and -2..0

    def test_offsets_saturate(self):
        self.assertEqual(ch.band_codes(13, [16], TRIM), [0, 1, 3])          # +4, +5, +6 (+5's code)
        self.assertEqual(ch.band_codes(15, [16], TRIM), [1, 3])             # +6..+8 all take +5's code
        self.assertEqual(ch.band_codes(0, [20], TRIM), [0, 3])              # -12..-10 all take -4's code


class Writer(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.d)

    def rows(self, v):
        return [(5, v, 3, 0.1, -2e-17), (2, v - 0.1, 3, -0.1, 3e-17), (2, v - 0.1, 3, 0.1, -1e-17),
                (5, v, 3, -0.1, 4e-17)]

    def test_sorted_with_band_and_vctl(self):
        ch.write_detector(self.d, self.rows(0.3), self.rows(0.4))
        lines = open(os.path.join(self.d, "detector.csv")).read().splitlines()
        self.assertEqual(lines, ["band,vctl_v,pw,phase_rad,charge_c", "2,0.200000,3,-0.100000,3.000000e-17",
                                 "2,0.200000,3,0.100000,-1.000000e-17", "5,0.300000,3,-0.100000,4.000000e-17",
                                 "5,0.300000,3,0.100000,-2.000000e-17"])
        self.assertTrue(open(os.path.join(self.d, "detector2.csv")).read().startswith(
            "band,vctl_v,pw,phase_rad,charge_c\n2,0.300000,3,"))

    def test_two_vctl_in_one_band_fails(self):
        bad = self.rows(0.3)
        bad[0] = (5, 0.31, 3, 0.1, -2e-17)
        with self.assertRaises(BenchError):
            ch.write_detector(self.d, bad, self.rows(0.4))

    def test_sets_must_match(self):
        with self.assertRaises(BenchError):
            ch.write_detector(self.d, self.rows(0.3), [r for r in self.rows(0.4) if r[0] == 2])  # band 5 in one set
        with self.assertRaises(BenchError):
            ch.write_detector(self.d, [], [])


if __name__ == "__main__":
    unittest.main()
