"""Known answers for bench logic's table copies with every band (tb/logic.py every_band)."""
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb"))
import logic  # noqa: E402

HEAD = "band,vctl_v,pw,phase_rad,charge_c\n"


class EveryBand(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()
        self.src = os.path.join(self.d, "src")
        os.makedirs(self.src)
        for name, v in (("detector.csv", 0.3), ("detector2.csv", 0.4)):
            with open(os.path.join(self.src, name), "w") as f:
                f.write(HEAD + f"9,{v},3,-0.1,2e-17\n4,{v},3,-0.1,1e-17\n9,{v},3,0.1,-2e-17\n")
        with open(os.path.join(self.src, "blocks.csv"), "w") as f:
            f.write("name,value\ncorner,tt\n")

    def tearDown(self):
        shutil.rmtree(self.d)

    def test_nearest_band(self):
        dst = os.path.join(self.d, "dst")
        logic.every_band(self.src, dst)
        rows = open(os.path.join(dst, "detector.csv")).read().splitlines()
        self.assertEqual(rows[0], HEAD.strip())
        by = {}
        for r in rows[1:]:
            by.setdefault(int(r.split(",")[0]), []).append(r.split(",", 1)[1])
        self.assertEqual(sorted(by), list(range(16)))
        self.assertEqual(by[0], ["0.3,3,-0.1,1e-17"])                    # band 4's
        self.assertEqual(by[6], ["0.3,3,-0.1,1e-17"])                    # 4 and 9 are 2 and 3 away
        self.assertEqual(by[7], ["0.3,3,-0.1,2e-17", "0.3,3,0.1,-2e-17"])  # band 9's
        self.assertEqual(by[15], by[9])
        self.assertTrue(os.path.exists(os.path.join(dst, "blocks.csv")))

    def test_tie_takes_the_lower(self):
        with open(os.path.join(self.src, "detector.csv"), "w") as f:
            f.write(HEAD + "4,0.3,3,0,1e-17\n8,0.3,3,0,2e-17\n")
        dst = os.path.join(self.d, "dst")
        logic.every_band(self.src, dst)
        rows = [r for r in open(os.path.join(dst, "detector.csv")).read().splitlines()[1:] if r.startswith("6,")]
        self.assertEqual(rows, ["6,0.3,3,0,1e-17"])

    def test_old_header_fails(self):
        with open(os.path.join(self.src, "detector.csv"), "w") as f:
            f.write("pw,phase_rad,charge_c\n3,0,1e-17\n")
        with self.assertRaises(logic.BenchError):
            logic.every_band(self.src, os.path.join(self.d, "dst"))


if __name__ == "__main__":
    unittest.main()
