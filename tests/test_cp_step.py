"""Known answers for the one-pulse step's log reader (benches/cp_step.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cp_step as cs  # noqa: E402
from spice import BenchError  # noqa: E402


DZ_UP, DZ_DN = 11.5e-12, 10.5e-12


def pulses():
    """(sign, set width, t0, leading edge, lagging edge, v0, z0, dv02, dz02, dv1, dz1, dv6, dz6): unequal values
    everywhere, the dn pulses' steps negative, each lead 0.7 ps over the side's window plus its set width."""
    out = []
    for k, w in enumerate((5, 20, 120)):
        for s in (1, -1):
            t0 = 3.9e-9 if s > 0 else 13.9e-9
            tr = t0 + 0.11e-9
            tf = tr + (DZ_UP if s > 0 else DZ_DN) + (w + 0.7) * 1e-12
            a = s * w * 1e-4
            out.append((s, w, t0, tr, tf, 0.305 + 0.001 * k, 0.304 + 0.001 * k, a, 0.1 * a, 0.8 * a, 0.2 * a,
                        0.3 * a, 0.25 * a))
    return out


def log_text(vc=0.305, body=None, extra="", done=True):
    lines = ["Warning: Model issue on line 35 :", f"cpsetup {vc:g}"]
    for r in (pulses() if body is None else body):
        lines.append("cpstep {} {}p ".format(r[0], r[1]) + " ".join(f"{x:.6e}" for x in r[2:]))
    if extra:
        lines.append(extra)
    if done:
        lines.append("cpdone")
    return "\n".join(lines) + "\n"


class Parse(unittest.TestCase):
    def test_rows(self):
        out = cs.parse(log_text(), 0.305, DZ_UP, DZ_DN)
        self.assertEqual([(r[0]) for r in out], [1, -1, 1, -1, 1, -1])
        up20, dn20, dn120 = out[2], out[3], out[5]
        self.assertAlmostEqual(up20[1], 20.7e-12, delta=1e-16)           # passed pulse: lead less the window
        self.assertAlmostEqual(dn20[1], 20.7e-12, delta=1e-16)           # the dn side's own window
        self.assertAlmostEqual(up20[3], 3.9e-9 + 0.11e-9 + DZ_UP, delta=1e-16)   # start: edge plus window
        self.assertAlmostEqual(up20[4], up20[3] + 20.7e-12, delta=1e-16)          # end: the lagging edge
        self.assertAlmostEqual(up20[5], 0.306)                           # v0
        self.assertAlmostEqual(up20[6], 0.305)                           # z0
        self.assertAlmostEqual(up20[7], 20e-4)                           # dv at 0.2 ns
        self.assertAlmostEqual(up20[12], 0.25 * 20e-4)                   # dz at 6 ns
        self.assertAlmostEqual(dn120[9], -0.8 * 120e-4)                  # dv at 1 ns, dn: negative
        self.assertAlmostEqual(dn120[10], -0.2 * 120e-4)                 # dz at 1 ns

    def test_failures(self):
        good = pulses()
        swapped = good[:2] + [good[3], good[2]] + good[4:]
        bad_fall = list(good[0])
        bad_fall[4] = bad_fall[3] + DZ_UP - 1e-12       # lagging edge inside the window
        failed = list(good[1])
        failed[9] = -1.0
        cases = {
            "error line": log_text(extra="Error: measure  v1  find(AT) : out of interval"),
            "no end": log_text(done=False),
            "twice the end": log_text(extra="cpdone"),
            "a pulse missing": log_text(body=good[:5]),
            "up and dn swapped": log_text(body=swapped),
            "fall before rise": log_text(body=[tuple(bad_fall)] + good[1:]),
            "failed measure": log_text(body=[good[0], tuple(failed)] + good[2:]),
            "garbled line": log_text(extra="cpstep 1 20p 1e-9 x"),
            "unparsed line": log_text(extra="cpstray 1"),
            "other level": log_text(vc=0.31),
            "empty log": "",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    cs.parse(text, 0.305, DZ_UP, DZ_DN)


if __name__ == "__main__":
    unittest.main()
