"""Known answers for the pump charge step's log reader and tables (benches/cp_charge.py)."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cp_charge as cq  # noqa: E402
from spice import BenchError  # noqa: E402

WIDTHS = [5.1, 10.2, 20.3, 35.4, 50.5, 80.6, 120.7, 200.8]     # ps, set
I_V, I_Z = 80e-6, 400e-6


def rows(up_scale=1.0, dn_scale=0.5, dn_dw=1.0):
    """An up side moving I x W x up_scale into each node, a dn side taking I x W x dn_scale out of it,
    its pulses dn_dw ps wider than the up side's."""
    out = []
    for k, w in enumerate(WIDTHS, 1):
        out.append((k, 1, w, up_scale * I_V * w * 1e-12, up_scale * I_Z * w * 1e-12))
    for k, w in enumerate(WIDTHS, 9):
        w2 = w + dn_dw
        out.append((k, -1, w2, -dn_scale * I_V * w2 * 1e-12, -dn_scale * I_Z * w2 * 1e-12))
    return out


def log_text(vc=0.3, idle=(4.4e-9, -23.5e-9), body=None, extra="", done=True):
    lines = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
             "Transient timepoints = 8000", f"cpsetup {vc:g} 0.35", "iv0 = 4.4e-09 from= 3e-09 to= 1.1e-08",
             "cpidle {:g} {:g}".format(*idle)]
    for r in (rows() if body is None else body):
        lines.append("cpq {} {} {:g} {:g} {:g}".format(*r))
    if extra:
        lines.append(extra)
    if done:
        lines.append("cpdone")
    return "\n".join(lines) + "\n"


class Parse(unittest.TestCase):
    def test_rows(self):
        idle, out, pts = cq.parse(log_text(), 0.3)
        self.assertEqual(pts, 8000)
        self.assertAlmostEqual(idle[0], 4.4e-9)
        self.assertAlmostEqual(idle[1], -23.5e-9)          # sign kept: out of z
        self.assertEqual(len(out), 16)
        self.assertEqual(out[0][0], 1)
        self.assertEqual(out[8][0], -1)
        self.assertAlmostEqual(out[4][1], 50.5e-12)
        self.assertAlmostEqual(out[4][2], I_V * 50.5e-12)
        self.assertAlmostEqual(out[12][3], -0.5 * I_Z * 51.5e-12)

    def test_failures(self):
        good = rows()
        cases = {
            "error line": log_text(extra="Error: measure  tr  when(WHEN) : out of interval"),
            "failed measure line": log_text(extra=" meas tran tf when v(dng)=0.35 fall=1 failed!"),
            "no end": log_text(done=False),
            "twice the end": log_text(extra="cpdone"),
            "failed width": log_text(body=good[:3] + [(4, 1, -1, 1e-15, 1e-15)] + good[4:]),
            "failed charge": log_text(body=good[:3] + [(4, 1, 35.4, -1, 1e-15)] + good[4:]),
            "failed idle": log_text(idle=(-1, 2e-9)),
            "missing row": log_text(body=good[:15]),
            "repeated row": log_text(body=good[:15] + [good[14]]),
            "swapped sign": log_text(body=good[:8] + [(9, 1) + good[8][2:]] + good[9:]),
            "setup off": log_text(vc=0.31),
            "garbled": log_text().replace("cpq 5 1 50.5", "cpq 5 1 50.5x"),
            "unparsed line": log_text(extra="cpqq 1 2 3"),
            "zero width": log_text(body=good[:1] + [(2, 1, 0, 0, 0)] + good[2:]),
            "empty": "",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    cq.parse(text, 0.3)


class Table(unittest.TestCase):
    def test_directions_and_width(self):
        _, out, _ = cq.parse(log_text(), 0.3)
        t = cq.table(0.3, out)
        self.assertEqual(len(t), 8)
        vc, w, quv, quz, qdv, qdz = t[4]
        self.assertEqual(vc, 0.3)
        self.assertAlmostEqual(w, 51.0e-12)                     # mean of 50.5 and 51.5 ps
        self.assertAlmostEqual(quv, I_V * 50.5e-12)             # up: into the node, positive
        self.assertAlmostEqual(quz, I_Z * 50.5e-12)
        self.assertAlmostEqual(qdv, 0.5 * I_V * 51.5e-12)       # dn: out of the node, positive
        self.assertAlmostEqual(qdz, 0.5 * I_Z * 51.5e-12)
        self.assertGreater(quv, 1.9 * qdv)                      # the sides are not swapped

    def test_width_checks(self):
        _, out, _ = cq.parse(log_text(body=rows(dn_dw=5.0)), 0.3)
        self.assertEqual(len(cq.table(0.3, out)), 8)            # 5 ps apart at 5 ps passes
        _, out, _ = cq.parse(log_text(body=rows(dn_dw=9.0)), 0.3)
        with self.assertRaises(BenchError):                     # 9 ps apart at 5 ps
            cq.table(0.3, out)
        r = rows()
        r[5], r[6] = (6, 1, 120.7) + r[6][3:], (7, 1, 80.6) + r[5][3:]
        _, out, _ = cq.parse(log_text(body=r), 0.3)
        with self.assertRaises(BenchError):                     # widths out of order
            cq.table(0.3, out)


class Files(unittest.TestCase):
    def test_levels(self):
        self.assertEqual([round(v, 6) for v in cq.levels(0.2, 0.6)], [0.3, 0.4, 0.5])
        with self.assertRaises(BenchError):
            cq.levels(0.4, 0.4)

    def test_write(self):
        _, out, _ = cq.parse(log_text(), 0.3)
        with tempfile.TemporaryDirectory() as d:
            cq.write_tables(d, cq.table(0.3, out), [(0.3, 4.4e-9, -23.5e-9)])
            with open(os.path.join(d, "pumpq.csv")) as f:
                q = f.read().splitlines()
            with open(os.path.join(d, "pumpidle.csv")) as f:
                i = f.read().splitlines()
        self.assertEqual(q[0], "vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c")
        self.assertEqual(len(q), 9)
        self.assertEqual([float(x) for x in q[1].split(",")][:2], [0.3, 5.6e-12])
        self.assertEqual(i, ["vctl_v,i_idle_v_a,i_idle_z_a", "0.3000,4.40000e-09,-2.35000e-08"])


if __name__ == "__main__":
    unittest.main()
