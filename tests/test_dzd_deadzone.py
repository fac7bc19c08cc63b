"""Known answers for the dead-zone step's log reader, ladder edges and figures (benches/dzd_deadzone.py)."""
import os
import shutil
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import dzd_deadzone as dz  # noqa: E402
from spice import BenchError  # noqa: E402

HV = 0.35


def log_text(sgn, nar, l0, dl, rows, extra="", done=True, setup=None):
    s = setup or f"dzsetup lsg {sgn} nar {nar} l0 {l0:g} dl {dl:g} ncmp {len(rows)} hv 0.35 ib_cp_v 0.337"
    lines = ["Note: Starting dynamic gmin stepping", "Transient timepoints = 1234", s]
    for k, r in enumerate(rows, 1):
        lines.append(f"dzcmp {k} " + " ".join(f"{x:g}" for x in r))
    if extra:
        lines.append(extra)
    if done:
        lines.append("dzdone")
    return "\n".join(lines) + "\n"


def ladder(sgn, l0, dl, n, w, f):
    """Rows of a chain whose gate passes from |lead| >= w and whose flag sets from |lead| >= f (seconds)."""
    rows = []
    for k in range(n):
        lead = l0 + k * dl
        gate = 0.6 if lead >= w - 1e-16 else 0.1
        flag = 0.7 if lead >= f - 1e-16 else 1e-6
        up = (gate, 0.001, flag, 1e-6) if sgn > 0 else (0.001, gate, 1e-6, flag)
        rows.append((sgn * lead * 1e12,) + up + (1e-6, 1e-6))
    return rows


class Parse(unittest.TestCase):
    def test_rows(self):
        rows = [(8.03, 0.2, 0.001, 1e-6, 1e-6, 1e-6, 1e-6), (8.52, 0.4, 0.001, 0.7, 1e-6, 1e-6, 1e-6)]
        out, ib, pts = dz.parse(log_text(1, 1, 8e-12, 0.5e-12, rows), 1, 1, 8e-12, 0.5e-12, 2)
        self.assertEqual(pts, 1234)
        self.assertAlmostEqual(ib, 0.337)
        self.assertAlmostEqual(out[0][0], 8.03e-12)
        self.assertAlmostEqual(out[1][0], 8.52e-12)
        self.assertEqual(out[1][1:4], (0.4, 0.001, 0.7))

    def test_dn_lead_is_negative(self):
        rows = [(-150.1, 0.001, 0.01, 1e-6, 1e-6, 1e-6, 1e-6)]
        out, _, _ = dz.parse(log_text(-1, 0, 150e-12, 2e-12, rows), -1, 0, 150e-12, 2e-12, 1)
        self.assertAlmostEqual(out[0][0], -150.1e-12)
        with self.assertRaises(BenchError):      # the same row read as the up side: lead off by 300 ps
            dz.parse(log_text(1, 0, 150e-12, 2e-12, rows), 1, 0, 150e-12, 2e-12, 1)

    def test_failures(self):
        good = [(8.0, 0.2, 0.001, 1e-6, 1e-6, 1e-6, 1e-6), (8.5, 0.4, 0.001, 0.7, 1e-6, 1e-6, 1e-6)]
        args = (1, 1, 8e-12, 0.5e-12, 2)
        cases = {
            "error line": log_text(1, 1, 8e-12, 0.5e-12, good, extra="Error: measure  tr  when(WHEN) : out of interval"),
            "no end": log_text(1, 1, 8e-12, 0.5e-12, good, done=False),
            "failed measure": log_text(1, 1, 8e-12, 0.5e-12, [good[0], (8.5, 0.4, 0.001, -1, 1e-6, 1e-6, 1e-6)]),
            "missing row": log_text(1, 1, 8e-12, 0.5e-12, good[:1]).replace("ncmp 1", "ncmp 2"),
            "lead off": log_text(1, 1, 8e-12, 0.5e-12, [good[0], (12.5,) + good[1][1:]]),
            "setup off": log_text(1, 1, 8e-12, 0.5e-12, good).replace("nar 1", "nar 0"),
            "garbled": log_text(1, 1, 8e-12, 0.5e-12, good).replace("dzcmp 2 8.5", "dzcmp 2 8.5x"),
            "empty": "",
            "stopped": log_text(1, 1, 8e-12, 0.5e-12, good, extra='doAnalyses: TRAN:  Timestep too small; '
                                'time = 2.06966e-08, timestep = 2.5e-22: trouble with node "xbias.pg"'),
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    dz.parse(text, *args)


class Edges(unittest.TestCase):
    def test_up_and_dn(self):
        up = ladder(1, 2e-12, 2e-12, 12, 9e-12, 13e-12)
        self.assertEqual(dz.edges("t", [tuple([r[0] * 1e-12] + list(r[1:])) for r in up], 1, HV), (4, 6))
        dn = ladder(-1, 2e-12, 2e-12, 12, 13e-12, 17e-12)
        self.assertEqual(dz.edges("t", [tuple([r[0] * 1e-12] + list(r[1:])) for r in dn], -1, HV), (6, 8))

    def rows(self, r):
        return [tuple([x[0] * 1e-12] + list(x[1:])) for x in r]

    def test_failures(self):
        base = ladder(1, 2e-12, 2e-12, 10, 9e-12, 13e-12)
        bad_other = list(base)
        bad_other[7] = bad_other[7][:2] + (0.5,) + bad_other[7][3:]          # dng fires on the up side
        bad_before = list(base)
        bad_before[8] = bad_before[8][:5] + (0.7,) + bad_before[8][6:]       # aup high before a comparison
        gap = list(base)
        gap[6] = gap[6][:1] + (0.1,) + gap[6][2:]                              # a pass, then a fail
        first = ladder(1, 10e-12, 2e-12, 5, 9e-12, 13e-12)                    # the first lead passes
        none = ladder(1, 2e-12, 2e-12, 4, 9e-12, 13e-12)                      # nothing passes
        early = ladder(1, 2e-12, 2e-12, 10, 13e-12, 9e-12)                    # flag before the gate
        for name, r in (("other", bad_other), ("before", bad_before), ("gap", gap), ("first", first),
                        ("none", none), ("early flag", early)):
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    dz.edges("t", self.rows(r), 1, HV)
        # the up ladder read as the dn side: its gate is the other side's
        with self.assertRaises(BenchError):
            dz.edges("t", self.rows(base), -1, HV)

    def test_window_only(self):
        """A wide ladder reads its window alone: a flag that never sets is no failure, one that sets before
        the gate passes still is."""
        to_window = ladder(1, 2e-12, 2e-12, 5, 9e-12, 13e-12)                 # ends where the gate passes
        self.assertEqual(dz.edges("t", self.rows(to_window), 1, HV, flag=False), (4, None))
        with self.assertRaises(BenchError):
            dz.edges("t", self.rows(to_window), 1, HV)
        early = ladder(1, 2e-12, 2e-12, 10, 13e-12, 9e-12)
        with self.assertRaises(BenchError):
            dz.edges("t", self.rows(early), 1, HV, flag=False)
        a, n = dz.fine_ladder(None, 4, None, 2e-12, 2e-12, 0.5e-12)
        self.assertAlmostEqual(a, 8e-12)
        self.assertEqual(n, 5)

    def test_fine_ladder(self):
        self.assertEqual(dz.fine_ladder(None, 4, 5, 2e-12, 2e-12, 0.5e-12)[1], 9)
        self.assertAlmostEqual(dz.fine_ladder(None, 4, 5, 2e-12, 2e-12, 0.5e-12)[0], 8e-12)
        a, n = dz.fine_ladder(None, 9, 9, 140e-12, 8e-12, 1e-12)
        self.assertAlmostEqual(a, 204e-12)
        self.assertEqual(n, 9)


class Figures(unittest.TestCase):
    # each chain's true edges (window, flag), unequal on every side
    TRUE = {(1, 1): (10.3e-12, 12.6e-12), (-1, 1): (9.2e-12, 11.0e-12),
            (1, 0): (214.5e-12, 216.2e-12), (-1, 0): (209.1e-12, 215.9e-12)}

    def fake_chain(self, run, work, sgn, nar, l0, dl, n, log, ns=None):
        w, f = self.TRUE[(sgn, nar)]
        r = ladder(sgn, l0, dl, n, w, f)
        return [tuple([x[0] * 1e-12] + list(x[1:])) for x in r], 100

    def test_measure(self):
        d = tempfile.mkdtemp(dir="/tmp")
        try:
            for n in ("h", "c", ".spiceinit"):
                open(os.path.join(d, n), "w").close()
            run = mock.Mock(vdd=0.7, dir=d, header=os.path.join(d, "h"), netlist=os.path.join(d, "c"),
                            path=lambda name: os.path.join(d, name))
            with mock.patch.object(dz, "check_ports"), mock.patch.object(dz, "run_chain", self.fake_chain), \
                    mock.patch.object(dz, "op_point", lambda run, work, nar: f"op {nar}"):
                out = dz.measure(run)
        finally:
            shutil.rmtree(d)
        want = {"dz_narrow_s": 10.5e-12, "dz_flag_lead_up_s": 13.0e-12, "dz_flag_min_up_s": 2.5e-12,
                "dz_narrow_dn_s": 9.5e-12, "dz_flag_lead_dn_s": 11.0e-12, "dz_flag_min_dn_s": 1.5e-12,
                "dz_wide_s": 215e-12, "dz_wide_dn_s": 210e-12}
        for k, v in want.items():
            self.assertAlmostEqual(out[k], v, delta=1e-15, msg=k)
        self.assertEqual(set(out), set(want) | {"dz_points"})   # no flag figure from the wide window
        self.assertEqual(out["dz_points"], 1200)          # four chains, three ladders each, 100 points a run

    def test_ladders(self):
        """Each ladder starts at the last one's last fail and ends at its first flag set (narrow) or its
        window's first pass (wide), in the next step."""
        calls = []

        def rec(run, work, sgn, nar, l0, dl, n, log, ns):
            calls.append((sgn, nar, round(l0 * 1e12, 6), round(dl * 1e12, 6), n))
            self.assertEqual(ns, f"op {nar}")               # each window's ladders from its own operating point
            return self.fake_chain(run, work, sgn, nar, l0, dl, n, log)
        self.measure_with(rec)
        self.assertEqual(calls[:3], [(1, 1, 2.0, 8.0, 5), (1, 1, 10.0, 2.0, 5), (1, 1, 10.0, 0.5, 9)])
        self.assertEqual(calls[6:9], [(1, 0, 140.0, 32.0, 7), (1, 0, 204.0, 8.0, 5), (1, 0, 212.0, 1.0, 9)])
        self.assertEqual(calls[9:12], [(-1, 0, 140.0, 32.0, 7), (-1, 0, 204.0, 8.0, 5), (-1, 0, 204.0, 1.0, 9)])
        self.assertEqual(len(calls), 12)
        # 19 + 23 + 21 + 21 comparisons for these edges; to the wide flags as well, 92
        self.assertEqual(sum(c[4] for c in calls), 84)

    def test_ladder_disagrees(self):
        """A finer ladder whose first lead (the last one's last fail) passes fails the step."""
        def shifted(run, work, sgn, nar, l0, dl, n, log, ns):
            w, f = self.TRUE[(sgn, nar)]
            if dl < 1.5e-12:                               # the last ladder sees the window 4 ps narrower
                w, f = w - 4e-12, f - 4e-12
            r = ladder(sgn, l0, dl, n, w, f)
            return [tuple([x[0] * 1e-12] + list(x[1:])) for x in r], 100
        with self.assertRaises(BenchError):
            self.measure_with(shifted)

    def measure_with(self, chain):
        d = tempfile.mkdtemp(dir="/tmp")
        try:
            for n in ("h", "c", ".spiceinit"):
                open(os.path.join(d, n), "w").close()
            run = mock.Mock(vdd=0.7, dir=d, header=os.path.join(d, "h"), netlist=os.path.join(d, "c"),
                            path=lambda name: os.path.join(d, name))
            with mock.patch.object(dz, "check_ports"), mock.patch.object(dz, "run_chain", chain), \
                    mock.patch.object(dz, "op_point", lambda run, work, nar: f"op {nar}"):
                return dz.measure(run)
        finally:
            shutil.rmtree(d)

    def test_bounds_and_report(self):
        self.assertEqual([round(x * 1e12, 6) for x in dz.window_bounds(4e9)], [175.0, 375.0])
        self.assertEqual([round(x * 1e12, 6) for x in dz.window_bounds(5e9)], [150.0, 300.0])
        fig = {"dz_narrow_s": 10e-12, "dz_narrow_dn_s": 9e-12, "dz_flag_min_up_s": 2e-12, "dz_flag_min_dn_s": 2e-12,
               "dz_wide_flag_min_up_s": 2e-12, "dz_wide_flag_min_dn_s": 2e-12}
        for up, dn in ((170e-12, 210e-12), (210e-12, 170e-12)):
            lines = dz.report(dict(fig, dz_wide_s=up, dz_wide_dn_s=dn))
            self.assertIn("OUTSIDE", lines[1])          # 170 ps < 175 ps at 4.0 GHz, either side
            self.assertIn("inside", lines[2])           # 150..300 ps at 5.0 GHz
        lines = dz.report(dict(fig, dz_wide_s=310e-12, dz_wide_dn_s=210e-12))
        self.assertIn("inside", lines[1])
        self.assertIn("OUTSIDE", lines[2])              # 310 ps > 1.5 T_vco at 5.0 GHz


class Marks(unittest.TestCase):
    T0, TC = 4.5e-9, 8e-9

    def test_one_comparison(self):
        m = dz.step_marks(1, 0, 150e-12, 8e-12, 1, self.T0, self.TC)
        self.assertEqual(len(m), 15)                            # 4.62 .. 4.90 ns: none past the run's end
        self.assertAlmostEqual(m[-1], 4.9e-9, delta=1e-16)

    def test_none_in_narrow(self):
        self.assertEqual(dz.step_marks(1, 1, 2e-12, 8e-12, 5, self.T0, self.TC), [])
        self.assertEqual(dz.mark_source([]), "Vmark mark 0 0\n")

    def test_up_and_dn(self):
        """Up: from 120 ps after r's edge; dn: from 120 ps after d's, which leads r by the lead; every 20 ps up
        to 250 ps after the lagging edge."""
        for sgn, first0 in ((1, 4.62e-9), (-1, 4.62e-9 - 200e-12)):
            with self.subTest(sgn):
                m = dz.step_marks(sgn, 0, 200e-12, 40e-12, 3, self.T0, self.TC)
                self.assertEqual(len(m), 17 + 19 + 21)          # (lead + 130 ps) // 20 ps + 1 a comparison
                self.assertAlmostEqual(m[0], first0, delta=1e-16)
                self.assertAlmostEqual(m[16], first0 + 320e-12, delta=1e-16)   # within 250 ps of the lagging edge
                self.assertAlmostEqual(m[1] - m[0], 20e-12, delta=1e-16)
                second = first0 + 8e-9 - (40e-12 if sgn < 0 else 0)
                self.assertAlmostEqual(m[17], second, delta=1e-16)
                self.assertAlmostEqual(m[-1], first0 + 16e-9 - (80e-12 if sgn < 0 else 0) + 400e-12, delta=1e-16)
                self.assertEqual(m, sorted(m))

    def test_source(self):
        text = dz.mark_source([1e-9, 1.01e-9, 1.02e-9])
        self.assertTrue(text.startswith("Vmark mark 0 PWL(0 0\n+ 1.000000e-09 0 1.010000e-09 1 1.020000e-09 0"))
        self.assertTrue(text.endswith(")\n"))
        lines = dz.mark_source([i * 1e-11 for i in range(1, 20)]).splitlines()
        self.assertEqual(len(lines), 1 + 3)                     # eight corners a line
        self.assertTrue(all(l.startswith("+ ") for l in lines[1:]))

    def test_d_source(self):
        """d rises at each set lead from r's rise (after it on the up side, before it on the dn side) and falls
        with r, half a comparison after r's rise."""
        for sgn in (1, -1):
            with self.subTest(sgn):
                text = dz.d_source(sgn, 200e-12, 40e-12, 3, self.T0, self.TC, 20e-12, 0.7)
                self.assertTrue(text.startswith("Vd ds 0 PWL(0 0\n+ "))
                pts = [float(x) for x in text.replace("Vd ds 0 PWL(", "").replace("+", "").replace(")", "").split()]
                t, v = pts[2::2], pts[3::2]
                self.assertEqual(len(t), 12)
                for k in range(3):
                    tr = self.T0 + k * self.TC
                    self.assertAlmostEqual(t[4 * k], tr + sgn * (200e-12 + k * 40e-12), delta=1e-16)
                    self.assertAlmostEqual(t[4 * k + 1] - t[4 * k], 20e-12, delta=1e-16)
                    self.assertAlmostEqual(t[4 * k + 2], tr + 4e-9, delta=1e-16)
                    self.assertAlmostEqual(t[4 * k + 3], tr + 4e-9 + 20e-12, delta=1e-16)
                    self.assertEqual(v[4 * k:4 * k + 4], [0, 0.7, 0.7, 0])
        with self.assertRaises(BenchError):          # a lead longer than r's high time
            dz.d_source(1, 4e-9, 0, 1, self.T0, self.TC, 20e-12, 0.7)

    def test_nodeset(self):
        """Circuit nodes only: the devices' inner nodes left out; too few nodes fail."""
        names = ["v(adn)", "v(n.xbias.na1#di)"] + [f"v(xq.n{i})" for i in range(25)]
        ns = dz.nodeset(names, [0.7, 0.52] + [i * 0.01 for i in range(25)])
        self.assertTrue(ns.splitlines()[1].startswith(".nodeset v(adn)=7.000000000e-01 v(xq.n0)=0"))
        self.assertNotIn("#", ns)
        self.assertEqual(ns.count("v("), 26)
        with self.assertRaises(BenchError):
            dz.nodeset(["v(adn)"], [0.7])               # too few nodes: the run did not write them

    def test_deck_times(self):
        self.assertEqual([round(x * 1e12, 3) for x in dz.deck_times()], [4500.0, 8000.0, 20.0])
        d = tempfile.mkdtemp(dir="/tmp")
        try:
            bad = os.path.join(d, "deck.sp")
            with open(bad, "w") as f:
                f.write(".param tcmp=8n\n")                    # no t0
            with mock.patch.object(dz, "DECK", bad):
                with self.assertRaises(BenchError):
                    dz.deck_times()
        finally:
            shutil.rmtree(d)


class Deck(unittest.TestCase):
    def test_trap(self):
        """The deck integrates with trap as every other deck does (no other method, no eased tolerance)."""
        with open(dz.DECK) as f:
            opts = [l.lower().split() for l in f if l.lower().startswith(".option")]
        words = [w for o in opts for w in o[1:]]
        self.assertIn("method=trap", words)
        self.assertFalse([w for w in words if w.startswith("method=") and w != "method=trap"])
        for w in words:
            k, _, v = w.partition("=")
            if k in ("reltol", "abstol", "vntol", "chgtol", "trtol"):
                self.assertLessEqual(float(v), {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6,
                                                "chgtol": 1e-14, "trtol": 7}[k], w)


if __name__ == "__main__":
    unittest.main()
