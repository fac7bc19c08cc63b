"""Known answers for bench buffer's statistics, log reader and mismatch-list check (benches/buffer.py), and
its deck's windows."""
import math
import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import buffer  # noqa: E402
from spice import BenchError  # noqa: E402

SETUP = "setup sigvt 0.015 seeds 3 cycles 8 ftarget 4.5E+09 tmax 1.5E-12 mring 1 mbuf 1"
LOG = [
    SETUP,
    "doAnalyses: Too many iterations without convergence",
    "search band 7 vctl 0.35 freq 3.87737E+09",
    "secant band 9 vctl 0.348678 freq 4.50075E+09",
    "chosen band 9 vctl 0.348678 freq 4.50075E+09 kv 4.7e+09",
    "nominal duty_pct 49.0247 freq 4.50088E+09 buffer_power_mw 0.0848551 vctl 0.3487",
    "sample 1 seed 1 duty_pct 50.0441 freq 4.4938E+09 vctl 0.3012 steps 1",
    "sample 2 seed 2 duty_pct 47.0929 freq 4.5118E+09 vctl 0.3962 steps 1",
    "sample 3 seed 3 duty_pct 51.258 freq 4.5072E+09 vctl 0.3971 steps 1",
    "repeat duty_pct 49.024 freq 4.5004E+09 vctl 0.3487",
    "done segments 12 time 2.74667E-08 points 13874",
    "probe nmos_rvt nfin 1 delvtrand_v 0.015 gate_shift_mv 15.0001",
    "probe pmos_slvt nfin 3 delvtrand_v 0.015 gate_shift_mv 15.0001",
]

NETLIST = """.subckt ring vdd vss a
Nst vt nd vss vss nmos_lvt l=20n nfin=104 ; tail
Npp1 p1 p3 vdd vdd pmos_lvt l=20n nfin=48
.ends ring
.subckt outbuf vdd vss p n out
Nin a p vss vss nmos_rvt l=20n nfin=1
Nd1p c a vdd vdd pmos_lvt l=20n nfin=7 m=2
.ends outbuf
.subckt sampler vdd vss
Nx a b c d nmos_lvt l=20n nfin=4
.ends sampler
"""

DECK = """  let s = mring*sigvt/sqrt(104)
  foreach d xring.nst
  let s = mring*sigvt/sqrt(48)
  foreach d xring.npp1
  let s = mbuf*sigvt/sqrt(14)
  foreach d xbuf.nd1p
  let s = mbuf*sigvt/sqrt(1)
  foreach d xbuf.nin
"""


class Stats(unittest.TestCase):
    def test_two_samples(self):
        mean, sigma, lo, hi = buffer.stats([48.0, 52.0])
        self.assertAlmostEqual(mean, 50.0)
        self.assertAlmostEqual(sigma, math.sqrt(8.0))          # n - 1, not n (2.0)
        self.assertAlmostEqual(lo, 50.0 - 3 * math.sqrt(8.0))  # 3 sigma beyond the least sample
        self.assertAlmostEqual(hi, 50.0 + 3 * math.sqrt(8.0))

    def test_outlier_high(self):
        # 63 samples at 50 and one at 60: sigma = 1.25, mean + 3 sigma = 53.9 < 60 (the sample rules the
        # high bound), mean - 3 sigma = 46.4 < 50 (3 sigma rules the low bound)
        mean, sigma, lo, hi = buffer.stats([50.0] * 63 + [60.0])
        self.assertAlmostEqual(mean, 50.15625)
        self.assertAlmostEqual(sigma, 1.25)
        self.assertAlmostEqual(hi, 60.0)
        self.assertAlmostEqual(lo, 50.15625 - 3.75)

    def test_outlier_low(self):
        # the mirror image: the sample rules the low bound, 3 sigma the high one; order does not matter
        mean, sigma, lo, hi = buffer.stats([40.0] + [50.0] * 63)
        self.assertAlmostEqual(lo, 40.0)
        self.assertAlmostEqual(hi, 49.84375 + 3.75)
        self.assertEqual(buffer.stats([50.0] * 63 + [40.0]), (mean, sigma, lo, hi))

    def test_one_sample_fails(self):
        with self.assertRaises(BenchError):
            buffer.stats([50.0])


class Log(unittest.TestCase):
    def test_reads(self):
        r = buffer.parse_log("\n".join(LOG))
        self.assertEqual([d for _, d, _, _, _ in r["samples"]], [50.0441, 47.0929, 51.258])
        self.assertEqual(r["chosen"], (9.0, 0.348678, 4.50075e9, 4.7e9))
        self.assertEqual(r["nominal"][0], 49.0247)
        self.assertEqual(r["probes"]["pmos_slvt"], (0.015, 15.0001))
        buffer.check(r)

    def bad(self, lines):
        with self.assertRaises(BenchError):
            r = buffer.parse_log("\n".join(lines))
            buffer.check(r)

    def test_missing_sample(self):
        self.bad([l for l in LOG if not l.startswith("sample 2")])

    def test_garbled(self):
        self.bad([l.replace("duty_pct 47.0929", "duty_pct x47") for l in LOG])

    def test_error_line(self):
        self.bad(LOG + ["Error: measure  ra  when(WHEN) : out of interval"])

    def test_no_done(self):
        self.bad([l for l in LOG if not l.startswith("done")])

    def test_weight_zero(self):
        self.bad([l.replace("mbuf 1", "mbuf 0") for l in LOG])

    def test_off_frequency(self):
        self.bad([l.replace("freq 4.50088E+09", "freq 4.41E+09") for l in LOG])

    def test_seed_off_frequency(self):
        self.bad([l.replace("freq 4.5118E+09", "freq 4.5518E+09") for l in LOG])

    def test_not_settled(self):
        self.bad([l.replace("repeat duty_pct 49.024", "repeat duty_pct 49.124") for l in LOG])

    def test_done_without_points(self):
        self.bad([l.replace(" points 13874", "") for l in LOG])

    def test_probe_not_moved(self):
        self.bad([l.replace("gate_shift_mv 15.0001", "gate_shift_mv 0.0001") for l in LOG])


def deck_params():
    """The deck's .param values, in seconds, hertz or plain numbers."""
    unit = {"p": 1e-12, "n": 1e-9}
    out = {}
    with open(buffer.DECK) as f:
        lines = f.readlines()
    for line in lines:
        if line.startswith(".param "):
            for name, val in re.findall(r"(\w+)=([-+.\deE]+[pn]?)", line.split("$")[0]):
                out[name] = float(val[:-1]) * unit[val[-1]] if val[-1] in unit else float(val)
    return out


class Windows(unittest.TestCase):
    """The deck's windows hold the crossings they measure, with the spare their comments give."""

    def test_retune_window(self):
        # three crossings of p1 and n1 after the settling: a period and a half down to 3.6 GHz
        p = deck_params()
        self.assertGreaterEqual(p["tmr"], 1.5 / 3.6e9)

    def test_duty_window(self):
        # the first rise's wait and ncyc periods more, with periods 10 % long (the gate allows 1 %)
        p = deck_params()
        self.assertGreaterEqual((p["ncyc"] + p["mcyc"]) / p["ftarget"], (p["ncyc"] + 1) * 1.1 / p["ftarget"] - 1e-18)

    def test_step(self):
        # at least 100 points a cycle at ftarget
        p = deck_params()
        self.assertLessEqual(p["tmax"], 1 / (100 * p["ftarget"]))


class MismatchList(unittest.TestCase):
    def test_matches(self):
        self.assertEqual(buffer.check_mismatch_list(DECK, NETLIST), 4)

    def test_wrong_fins(self):
        with self.assertRaises(BenchError):
            buffer.check_mismatch_list(DECK.replace("sqrt(14)", "sqrt(7)"), NETLIST)

    def test_missing_device(self):
        with self.assertRaises(BenchError):
            buffer.check_mismatch_list(DECK.replace("foreach d xbuf.nin", "foreach d"), NETLIST)

    def test_extra_device(self):
        with self.assertRaises(BenchError):
            buffer.check_mismatch_list(DECK.replace("foreach d xbuf.nin", "foreach d xbuf.nin xbuf.nzz"),
                                       NETLIST)

    def test_twice(self):
        with self.assertRaises(BenchError):
            buffer.check_mismatch_list(DECK.replace("foreach d xbuf.nin", "foreach d xbuf.nin xring.nst"),
                                       NETLIST)


if __name__ == "__main__":
    unittest.main()
