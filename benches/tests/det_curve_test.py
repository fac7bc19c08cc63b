#!/usr/bin/env python3
"""Known-answer tests of benches/det_curve.py (the detector deck's parser, replay fit, placement) and of
the detector step's zero, phase wrap and band point in benches/characterise.py."""
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import characterise as ch  # noqa: E402
import det_curve as dc  # noqa: E402
from spice import BenchError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "det_curve", "two_cycles.txt")
VDD = 0.7


def case():
    with open(CASE) as f:
        return f.read()


class Parse(unittest.TestCase):
    def test_rows(self):
        rows, points = dc.parse(case(), 0, 0.3, 2, 8e-10, 2e-10)
        self.assertEqual(points, 1234)
        self.assertEqual(sorted(rows), [1, 2])
        self.assertAlmostEqual(rows[2][5], -2.5e-16)
        self.assertAlmostEqual(rows[1][3], 7.01e-10)

    def test_setup_must_match(self):
        for args in ((1, 0.3, 2, 8e-10, 2e-10), (0, 0.31, 2, 8e-10, 2e-10), (0, 0.3, 3, 8e-10, 2e-10),
                     (0, 0.3, 2, 8e-10, 2.2e-10)):
            with self.assertRaises(BenchError):
                dc.parse(case(), *args)

    def test_bad_logs_fail(self):
        t = case()
        bad = [t.replace("detdone\n", ""),                                        # no end line
               t.replace("detcyc 2 ", "detcyc 1 "),                               # a cycle twice
               t.replace("detcyc 2 1.45E-09", "detcyc 2 1.45E-09 x"),             # garbled
               t.replace(" -2.5E-16 ", " 999 "),                                  # failed charge measure
               t.replace("7.01E-10", "-1"),                                       # failed edge measure
               t.replace("Transient timepoints = 1234\n", ""),                    # no point count
               t + "Error: no such vector v(pul)\n",                              # an error line
               t.replace("Transient", "Warning: Dynamic gmin stepping failed\nTransient"),  # gmin failed
               t.replace("Transient", "Note: Starting source stepping\nTransient"),         # source stepping
               t.replace("detsetup live 0 vctl 0.3 ncyc 2 cycle 8e-10 tvco 2e-10 tstop 2.5e-09\n", ""),
               "\n".join(l for l in t.splitlines() if not l.startswith("detcyc 2")) + "\n"]  # a cycle missing
        for b in bad:
            with self.assertRaises(BenchError, msg=b[-80:]):
                dc.parse(b, 0, 0.3, 2, 8e-10, 2e-10)


class Cycles(unittest.TestCase):
    def rows(self):
        return dc.parse(case(), 0, 0.3, 2, 8e-10, 2e-10)[0]

    # set rises: ref at the pin = rise + EDGE/2 + drv
    RISES = [6.5e-10 - 10e-12 - 5e-12, 1.45e-9 - 10e-12 - 5e-12]

    def test_known_phase_and_pulse(self):
        out = dc.cycles(self.rows(), self.RISES, [2, 3], 5e-12, 2e-10, VDD)
        self.assertAlmostEqual(out[0][0], 2 * math.pi * 0.3)          # 60 ps of 200 ps
        self.assertAlmostEqual(out[0][1], 1.5e-16)
        self.assertAlmostEqual(out[0][2], 51e-12)
        self.assertAlmostEqual(out[0][3], 34e-12)
        self.assertAlmostEqual(out[1][3], 44e-12)
        self.assertAlmostEqual(out[0][4], 6.5e-10)                    # ref's edge as measured
        self.assertAlmostEqual(out[1][4], 1.45e-9)

    def test_wrong_code_fails(self):
        with self.assertRaises(BenchError):
            dc.cycles(self.rows(), self.RISES, [3, 2], 5e-12, 2e-10, VDD)     # swapped
        with self.assertRaises(BenchError):
            dc.cycles(self.rows(), self.RISES, [2, 4], 5e-12, 2e-10, VDD)

    def test_edge_off_its_time_fails(self):
        with self.assertRaises(BenchError):
            dc.cycles(self.rows(), [r + 6e-12 for r in self.RISES], [2, 3], 5e-12, 2e-10, VDD)

    def test_period_off_fails(self):
        with self.assertRaises(BenchError):
            dc.cycles(self.rows(), self.RISES, [2, 3], 5e-12, 1e-10, VDD)     # half the period
        with self.assertRaises(BenchError):
            dc.cycles(self.rows(), self.RISES, [2, 3], 5e-12, 4e-10, VDD)     # twice it

    def test_count_must_match(self):
        with self.assertRaises(BenchError):
            dc.cycles(self.rows(), self.RISES + [2.25e-9], [2, 3, 1], 5e-12, 2e-10, VDD)
        with self.assertRaises(BenchError):
            dc.cycles(self.rows(), self.RISES, [2], 5e-12, 2e-10, VDD)


class Replay(unittest.TestCase):
    F = 4.5e9

    def wave(self, t, ph=0.0):
        w = 2 * math.pi * self.F
        return 0.45 + 0.2 * np.cos(w * t + ph) + 0.03 * np.sin(3 * w * t + ph) + 0.01 * np.cos(2 * w * t)

    def test_fit_known_series(self):
        t = np.linspace(1e-9, 3e-9, 3000)
        dc0, a, b, rms = dc.fit_taps(t, self.wave(t), self.F)
        self.assertAlmostEqual(dc0, 0.45, places=9)
        self.assertAlmostEqual(a[0], 0.2, places=9)
        self.assertAlmostEqual(b[2], 0.03, places=9)
        self.assertAlmostEqual(a[1], 0.01, places=9)
        self.assertLess(rms, 1e-9)
        self.assertEqual(len(a), dc.NH)

    def test_fit_at_twice_the_frequency_misses(self):
        t = np.linspace(1e-9, 3e-9, 3000)
        self.assertGreater(dc.fit_taps(t, self.wave(t), 2 * self.F)[3], 0.05)

    def test_fit_short_record_fails(self):
        t = np.linspace(0, 0.5e-9, 400)
        with self.assertRaises(BenchError):
            dc.fit_taps(t, self.wave(t), self.F)
        with self.assertRaises(BenchError):
            dc.fit_taps(t[:10], self.wave(t[:10]), self.F)

    def test_rising_zero(self):
        # p - n = 0.4 sin(w t - pi/3): rising zero at T/6
        w = 2 * math.pi * self.F
        t = np.linspace(1e-9, 3e-9, 3000)
        fp = dc.fit_taps(t, 0.45 + 0.2 * np.sin(w * t - math.pi / 3), self.F)
        fn = dc.fit_taps(t, 0.45 - 0.2 * np.sin(w * t - math.pi / 3), self.F)
        self.assertAlmostEqual(dc.rising_zero(fp, fn, self.F), 1 / self.F / 6, delta=1e-16)
        # swapped taps: the rising zero half a period on
        self.assertAlmostEqual(dc.rising_zero(fn, fp, self.F), 1 / self.F * (1 / 6 + 1 / 2), delta=1e-16)

    def test_divider_source_text(self):
        # the divider deck's B-source text (continuation lines joined) is the fitted series
        t = np.linspace(1e-9, 3e-9, 3000)
        f = dc.fit_taps(t, self.wave(t), self.F)
        expr = ch._series_text(f, 2 * math.pi * self.F).replace("\n+ ", " ").strip()
        for tt in (0.0, 1.234e-10, 2.5e-9):
            got = eval(expr, {"cos": math.cos, "sin": math.sin, "time": tt})
            self.assertAlmostEqual(got, float(dc.series(f, self.F, tt)), places=7)

    def test_params_count(self):
        t = np.linspace(1e-9, 3e-9, 3000)
        f = dc.fit_taps(t, self.wave(t), self.F)
        p = dc.replay_params(f, f, self.F)
        self.assertEqual(len(p), 3 + 4 * dc.NH)
        self.assertAlmostEqual(p["pa1"], 0.2, places=9)
        self.assertAlmostEqual(p["wr"], 2 * math.pi * self.F)
        with self.assertRaises(BenchError):
            dc.replay_params(dc.fit_taps(t, self.wave(t), self.F, nh=5), f, self.F)


class Place(unittest.TestCase):
    def test_phase_lands(self):
        T, a, th0, drv = 200e-12, 13e-12, 1.0, 14e-12
        ph = [-0.5, 0.0, 0.0, 0.4]
        r = dc.place(a, T, th0, drv, ph, 0.6e-9)
        for p, t in zip(ph, r):
            tr = t + dc.EDGE / 2 + drv
            got = 2 * math.pi * (((tr - a) / T) % 1.0)
            self.assertAlmostEqual(got, (th0 + p) % (2 * math.pi), places=9)
        self.assertGreaterEqual(r[0], 0.6e-9)
        self.assertTrue(all(b - a_ >= dc.CYCLE - 1e-15 for a_, b in zip(r, r[1:])))
        # same phase: exactly ceil(cycle / T) periods apart
        self.assertAlmostEqual(r[2] - r[1], 4 * T)

    def test_falling_phase_takes_a_spare_period(self):
        T = 210e-12
        r = dc.place(0.0, T, 0.0, 0.0, [1.0, -1.0], 0.0)
        self.assertGreaterEqual(r[1] - r[0], dc.CYCLE)
        self.assertLess(r[1] - r[0], dc.CYCLE + T)

    def test_codes_change_in_the_low_half(self):
        r = [1e-9, 2e-9, 3e-9]
        line = dc.codes_pwl("pw1", 1, r, [2, 0, 3])
        pts = line.split("PWL(")[1].rstrip(")\n").split()
        vals = list(zip(pts[0::2], pts[1::2]))
        self.assertEqual(vals[0], ("0", "{vdd}"))
        t_sw = float(vals[1][0])
        self.assertTrue(r[0] + dc.CYCLE / 2 + dc.EDGE < t_sw < r[1])
        self.assertEqual([v for _, v in vals], ["{vdd}", "{vdd}", "0", "0", "{vdd}"])


class Zero(unittest.TestCase):
    def test_falling_zero_and_slope(self):
        th = np.array([0.5, 0.9, 1.0, 1.1, 1.5, 4.0])
        q = -2e-16 * np.sin(th - 1.02)
        z, br, kd = ch.falling_zero(th, q)
        self.assertAlmostEqual(z, 1.02, delta=2e-4)
        self.assertAlmostEqual(br, 0.1)
        self.assertAlmostEqual(kd, -2e-16, delta=1e-18)
        # the same points in another order
        o = [3, 0, 5, 2, 1, 4]
        self.assertAlmostEqual(ch.falling_zero(th[o], q[o])[0], z)

    def test_rising_only_fails(self):
        with self.assertRaises(BenchError):
            ch.falling_zero([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])
        # points short of the zero: only the pair across the wrap brackets it
        with self.assertRaises(BenchError):
            ch.falling_zero([0.7, 0.8, 0.9], [3.0, 2.0, 1.0])
        with self.assertRaises(BenchError):
            ch.falling_zero([0.9, 1.1], [-1.0, 1.0])

    def test_wrap(self):
        self.assertAlmostEqual(float(ch.wrap(3 * math.pi / 2)), -math.pi / 2)
        self.assertAlmostEqual(float(ch.wrap(-3 * math.pi / 2)), math.pi / 2)
        self.assertAlmostEqual(float(ch.wrap(0.3)), 0.3)


class Check(unittest.TestCase):
    Z = 1.0
    S45 = 3e-16 * math.sin(ch.CHECK_SCALE)

    def curve(self):
        th = np.linspace(0, 2 * math.pi, 80, endpoint=False)
        return [(t, self.q(t)) for t in th]

    def q(self, t, shift=0.0):
        return -3e-16 * math.sin(t - self.Z - shift)

    def test_shift_alone_is_no_error(self):
        live = [(self.Z + 0.02 + p, self.q(self.Z + 0.02 + p, 0.02)) for p in (-0.3, -0.05, 0.05, 0.3)]
        w, s, _ = ch.check_compare(live, self.curve())
        self.assertAlmostEqual(s, 0.02, delta=2e-4)
        self.assertLess(w, 0.003)
        live = [(p - 0.04, q) for p, q in live]                    # the other way, twice as far
        self.assertAlmostEqual(ch.check_compare(live, self.curve())[1], -0.02, delta=2e-4)

    def test_worst_share(self):
        pts = [-0.2, -0.05, 0.05, 0.3]
        err = [0.0, 0.0, 0.0, -0.03]                                # away from the zero: the zero stays
        live = [(self.Z + p, self.q(self.Z + p) + e * self.S45) for p, e in zip(pts, err)]
        w, s, lines = ch.check_compare(live, self.curve())
        self.assertAlmostEqual(w, 0.03, delta=0.002)
        self.assertAlmostEqual(s, 0.0, delta=2e-4)
        self.assertAlmostEqual(ch.check_compare(live[::-1], self.curve())[0], w)
        self.assertEqual(len(lines), 4)
        live2 = [(p, self.q(p) + 2 * (q - self.q(p))) for p, q in live]
        self.assertAlmostEqual(ch.check_compare(live2, self.curve())[0], 2 * w, delta=0.003)
        live3 = [(self.Z + p, self.q(self.Z + p) + e * self.S45) for p, e in zip(pts, [0.02, 0, 0, 0])]
        self.assertAlmostEqual(ch.check_compare(live3, self.curve())[0], 0.02, delta=0.002)

    def test_missing_input_fails(self):
        with self.assertRaises(BenchError):
            ch.check_compare([], self.curve())
        with self.assertRaises(BenchError):
            ch.check_compare([(1.0, 1e-16), (1.1, -1e-16)], self.curve()[:3])
        with self.assertRaises(BenchError):                         # a flat replay
            ch.check_compare([(0.9, 1e-16), (1.1, -1e-16)], [(t, 1e-18 * math.sin(t - 1)) if abs(t - 1) < 0.1
                                                             else (t, 0.0) for t, _ in self.curve()])
        with self.assertRaises(BenchError):                         # no falling zero in the running ring
            ch.check_compare([(0.9, -1e-16), (1.1, 1e-16)], self.curve())


class HeldCheck(unittest.TestCase):
    """The held run against the curve: chords over +-0.02 rad of placed phase, the last of each held set."""
    CURVE = {-0.05: 40e-18, -0.02: 7e-18, 0.02: -29e-18, 0.05: -49e-18}

    def test_same_charges(self):
        q = [v for p in (-0.05, -0.02, 0.02, 0.05) for v in (self.CURVE[p] + 1e-18, self.CURVE[p])]
        kd_h, kd_c, worst, move = ch.held_compare(q, self.CURVE, n=2)
        self.assertAlmostEqual(kd_h / kd_c, 1.0)
        self.assertAlmostEqual(kd_c, -36e-18 / 0.04)
        self.assertAlmostEqual(worst, 0.0)
        self.assertAlmostEqual(move, 1e-18)

    def test_steeper_held(self):
        q = [self.CURVE[p] * (1.2 if abs(p) < 0.03 else 1.0) for p in (-0.05, -0.02, 0.02, 0.05)]
        kd_h, kd_c, worst, _ = ch.held_compare(q, self.CURVE, n=1)
        self.assertAlmostEqual(kd_h / kd_c, 1.2)
        self.assertAlmostEqual(worst, 0.2 * 29e-18)

    def test_count_or_phase_off_fails(self):
        with self.assertRaises(BenchError):
            ch.held_compare([0.0] * 7, self.CURVE, n=2)
        with self.assertRaises(BenchError):
            ch.held_compare([0.0] * 4, {0.02: 0.0, -0.02: 0.0, 0.05: 0.0}, n=1)


class BandPoint(unittest.TestCase):
    TABLE = {3: [(0.0, 0.0), (0.1, 4.0e9), (0.3, 4.6e9), (0.5, 5.0e9), (0.7, 5.2e9)]}

    def test_interpolates(self):
        self.assertAlmostEqual(ch.band_vctl(self.TABLE, 3, 4.3e9, VDD), 0.2)
        self.assertAlmostEqual(ch.band_vctl(self.TABLE, 3, 5.1e9, VDD), 0.6)

    def test_out_of_reach_fails(self):
        for f in (3.9e9, 5.3e9):
            with self.assertRaises(BenchError):
                ch.band_vctl(self.TABLE, 3, f, VDD)

    def test_falling_curve_fails(self):
        with self.assertRaises(BenchError):
            ch.band_vctl({1: [(0.1, 5e9), (0.3, 4.8e9), (0.5, 4.9e9)]}, 1, 4.85e9, VDD)


class RefDivideByTwoLoad(unittest.TestCase):
    """rdiv2's clock input chain, read from the blocks' netlist, stands for it as ref's load."""

    class Netlist:
        def __init__(self, path):
            self.netlist = path

    def test_chain_of_the_block(self):
        text = ch.r2_ck_subckt(self.Netlist(os.path.join(ROOT, "blocks", "rdiv2.sp")))
        lines = [l.split() for l in text.splitlines() if l and l[0] in "NC"]
        self.assertEqual(sorted(l[2] for l in lines if l[0][0] == "N"), ["c1", "c1", "c2", "c2", "ck", "ck"])
        self.assertEqual(sorted(l[1] for l in lines if l[0][0] == "C"), ["c1", "c2", "c3"])
        self.assertIn(".subckt rdiv2_ck vdd vss ck", text)

    def test_no_inverter_fails(self):
        path = os.path.join(os.environ.get("TMPDIR", "/tmp"), "rdiv2_tg_case.sp")
        with open(path, "w") as f:
            f.write(".subckt rdiv2 vdd vss ck rst q\nNt1 m ck s vss nmos_lvt l=20n nfin=1\n"
                    "Nt2 m ckb s vdd pmos_lvt l=20n nfin=1\n.ends rdiv2\n")
        with self.assertRaises(BenchError):
            ch.r2_ck_subckt(self.Netlist(path))
        os.remove(path)


if __name__ == "__main__":
    unittest.main()
