"""The committed corner tables with the pump's measured pumpq.csv replaced by Q = I W from the same folder's
pump.csv (DC currents at the deck's levels and widths; the measured idle currents kept): the charge a pump
without inner-node charge would move, for sizing the FLL. Usage: python3 model/tests/mkideal.py OUTDIR
"""
import csv
import os
import shutil
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    for c in ("tt", "ss", "ff"):
        src, dst = os.path.join(ROOT, "tests", "cases", "tables", c), os.path.join(sys.argv[1], c)
        os.makedirs(dst, exist_ok=True)
        for f in os.listdir(src):
            shutil.copy(os.path.join(src, f), dst)
        p = np.loadtxt(os.path.join(src, "pump.csv"), delimiter=",", skiprows=1)
        rows = list(csv.reader(open(os.path.join(src, "pumpq.csv"))))
        with open(os.path.join(dst, "pumpq.csv"), "w") as f:
            f.write(",".join(rows[0]) + "\n")
            for r in rows[1:]:
                v, w = float(r[0]), float(r[1])
                q = [np.interp(v, p[:, 0], p[:, k]) * w for k in (1, 3, 2, 4)]   # up_v, up_z, dn_v, dn_z
                f.write(f"{r[0]},{r[1]}," + ",".join(f"{x:.6e}" for x in q) + "\n")


if __name__ == "__main__":
    main()
