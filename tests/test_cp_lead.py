"""Known answers for the charge-against-lead step's log reader and table (benches/cp_lead.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cp_lead as cl  # noqa: E402
from spice import BenchError  # noqa: E402

I_V, I_Z = 80e-6, 400e-6
DZ_UP, DZ_DN = 11.5e-12, 10.5e-12
N = len(cl.SET_W)


def rows(dn_scale=0.5, skew=0.7e-12):
    """Up leads DZ_UP + w + skew moving I x max(w, 0) into each node; dn leads -(DZ_DN + w) taking
    dn_scale x I x max(w, 0) out of them."""
    out = []
    for k, w in enumerate(cl.SET_W):
        w = w * 1e-12 + skew
        q = max(w, 0.0)
        out.append((k + 1, DZ_UP + w, I_V * q, I_Z * q))
    for k, w in enumerate(cl.SET_W):
        w = w * 1e-12 + skew
        q = max(w, 0.0)
        out.append((N + k + 1, -(DZ_DN + w), -dn_scale * I_V * q, -dn_scale * I_Z * q))
    return out


def log_text(vc=0.3, body=None, extra="", done=True, ok=None):
    lines = ["Warning: Dynamic gmin stepping failed", "clr                                3.34756e-05",
             "Transient timepoints = 21000",
             f"clsetup {vc:g} 0.35 {2 * N}", "clidle 1e-11 -3e-11"]
    for r in (rows() if body is None else body):
        flag = 0 if ok == r[0] else 1
        lines.append(f"clq {r[0]} {flag} {r[1] * 1e12:.6g} {r[2]:.9g} {r[3]:.9g}")
    if extra:
        lines.append(extra)
    if done:
        lines.append("cldone")
    return "\n".join(lines) + "\n"


class Parse(unittest.TestCase):
    def test_rows(self):
        idle, out, pts = cl.parse(log_text(), 0.3, 2 * N)
        self.assertEqual(pts, 21000)
        self.assertAlmostEqual(idle[1], -3e-11)
        self.assertEqual(len(out), 2 * N)
        self.assertAlmostEqual(out[N][1], -(DZ_DN + cl.SET_W[0] * 1e-12 + 0.7e-12), delta=1e-17)
        self.assertLess(out[N + 5][2], 0)                   # dn: charge out of vctl, as printed

    def test_failures(self):
        good = rows()
        cases = {
            "error line": log_text(extra="Error: measure  tr  when(WHEN) : out of interval"),
            "failed measure flag": log_text(ok=7),
            "no end": log_text(done=False),
            "twice the end": log_text(extra="cldone"),
            "missing comparison": log_text(body=good[:5] + good[6:]),
            "garbled row": log_text(extra="clq 3 1 x 1e-15 1e-15"),
            "garbled end": log_text(extra="cldone 1"),
            "garbled idle": log_text(extra="clidle 1e-11"),
            "wrong level": log_text(vc=0.31),
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    cl.parse(text, 0.3, 2 * N)


class Table(unittest.TestCase):
    def test_known_charge(self):
        _, out, _ = cl.parse(log_text(), 0.3, 2 * N)
        t = cl.table(0.3, out, DZ_UP, DZ_DN)
        self.assertEqual([round(r[1] * 1e12, 6) for r in t], list(cl.GRID))
        by_w = {round(r[1] * 1e12, 6): r for r in t}
        # 0.5 ps sits across the kink at zero width (-0.3 and 0.7 ps measured): interpolated, 0.56 ps of I
        self.assertAlmostEqual(by_w[0.5][2], I_V * 0.56e-12, delta=1e-21)
        for w in (1, 2.5, 16, 200):
            r = by_w[w]
            self.assertAlmostEqual(r[2], I_V * w * 1e-12, delta=1e-21)      # up into vctl
            self.assertAlmostEqual(r[3], I_Z * w * 1e-12, delta=1e-20)      # up into z
            self.assertAlmostEqual(r[4], 0.5 * I_V * w * 1e-12, delta=1e-21)  # dn, positive out of vctl
            self.assertAlmostEqual(r[5], 0.5 * I_Z * w * 1e-12, delta=1e-20)

    def test_windows_not_swapped(self):
        # with the windows swapped each side's width moves by 1 ps: at 2 ps the up side reads 1 ps of
        # charge, the dn side 3 ps (skew -0.3 ps keeps the up side's shortest width under 0.5 ps when swapped)
        _, out, _ = cl.parse(log_text(body=rows(skew=-0.3e-12)), 0.3, 2 * N)
        t = cl.table(0.3, out, DZ_DN, DZ_UP)
        r = [x for x in t if abs(x[1] - 2e-12) < 1e-18][0]
        self.assertAlmostEqual(r[2], I_V * 1e-12, delta=1e-21)
        self.assertAlmostEqual(r[4], 0.5 * I_V * 3e-12, delta=1e-21)

    def test_table_failures(self):
        good = rows()
        bad_order = good[:3] + [(4, good[2][1], good[3][2], good[3][3])] + good[4:]
        wrong_sign = good[:N + 2] + [(N + 3, -good[N + 2][1], 0.0, 0.0)] + good[N + 3:]
        short = good[:N - 1] + good[N:]
        cases = {"leads not rising": bad_order, "dn lead positive": wrong_sign, "too few": short}
        for name, body in cases.items():
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    cl.table(0.3, body, DZ_UP, DZ_DN)
        # the grid's longest width beyond the longest lead measured
        with self.assertRaises(BenchError):
            cl.table(0.3, rows(skew=-6e-12), DZ_UP, DZ_DN)


class Sources(unittest.TestCase):
    def test_sides(self):
        """One side a run: r leads on the up side, d on the dn side, by the side's window plus SET_W; both fall
        together, their first corner a comparison's window end (dz_clr's rise)."""
        for dz, sgn in ((DZ_UP, 1), (DZ_DN, -1)):
            lines = cl.sources(dz, sgn, 0.7)
            r = [float(x.split()[0]) for x in lines[0].split("PWL(")[1].rstrip(")").split("\n+ ")]
            d = [float(x.split()[0]) for x in lines[1].split("PWL(")[1].rstrip(")").split("\n+ ")]
            lead, lag = (r, d) if sgn > 0 else (d, r)
            for k, w in enumerate(cl.SET_W):
                self.assertAlmostEqual(lead[1 + 4 * k] + cl.TEDGE / 2, cl.T0 + k * cl.TCMP, delta=1e-18)
                self.assertAlmostEqual(lag[1 + 4 * k] - lead[1 + 4 * k], dz + w * 1e-12, delta=1e-18)
                for src in (lead, lag):
                    self.assertAlmostEqual(src[3 + 4 * k], cl.T0 + (k + 1) * cl.TCMP - cl.TA, delta=1e-18)

    def test_marks(self):
        """A step mark at the idle window's ends and through each long lead's RC ramp, none at a short lead's
        edge."""
        marks = cl.mark_times(DZ_UP)
        for t in cl.TQ:
            self.assertTrue(any(abs(m - t) < 1e-18 for m in marks), t)
        self.assertEqual(marks, sorted(marks))
        long = [k for k, w in enumerate(cl.SET_W) if w * 1e-12 + DZ_UP >= cl.MARK_LEAD]
        self.assertTrue(long)
        for k in range(N):
            t = cl.T0 + k * cl.TCMP
            inside = [m for m in marks if t < m < t + 1e-9]
            if k in long:
                self.assertGreater(len(inside), 5, k)
            else:
                self.assertFalse(inside, k)


if __name__ == "__main__":
    unittest.main()
