"""Known answers for the one-pulse step's log reader (benches/cp_step.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import cp_step as cs  # noqa: E402
from spice import BenchError  # noqa: E402


def pulses():
    """(sign, set width, t0, rise, fall, v0, z0, dv02, dz02, dv1, dz1, dv6, dz6): unequal values everywhere,
    the dn pulses' steps negative, each pulse's width at the pump's input 0.7 ps over its set width."""
    out = []
    for k, w in enumerate((35, 50, 120)):
        for s in (1, -1):
            t0 = 3.9e-9 if s > 0 else 13.9e-9
            tr = t0 + 0.11e-9
            tf = tr + (w + 0.7) * 1e-12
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
        out = cs.parse(log_text(), 0.305)
        self.assertEqual([(r[0]) for r in out], [1, -1, 1, -1, 1, -1])
        up50, dn120 = out[2], out[5]
        self.assertAlmostEqual(up50[1], 50.7e-12, delta=1e-16)           # width at the input: fall - rise
        self.assertAlmostEqual(up50[5], 0.306)                           # v0
        self.assertAlmostEqual(up50[6], 0.305)                           # z0
        self.assertAlmostEqual(up50[7], 50e-4)                           # dv at 0.2 ns
        self.assertAlmostEqual(up50[12], 0.25 * 50e-4)                   # dz at 6 ns
        self.assertAlmostEqual(dn120[9], -0.8 * 120e-4)                  # dv at 1 ns, dn: negative
        self.assertAlmostEqual(dn120[10], -0.2 * 120e-4)                 # dz at 1 ns

    def test_failures(self):
        good = pulses()
        swapped = good[:2] + [good[3], good[2]] + good[4:]
        bad_fall = list(good[0])
        bad_fall[4] = bad_fall[3] - 1e-12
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
            "garbled line": log_text(extra="cpstep 1 50p 1e-9 x"),
            "unparsed line": log_text(extra="cpstray 1"),
            "other level": log_text(vc=0.31),
            "empty log": "",
        }
        for name, text in cases.items():
            with self.subTest(name):
                with self.assertRaises(BenchError):
                    cs.parse(text, 0.305)


if __name__ == "__main__":
    unittest.main()
