#!/usr/bin/env python3
"""Lock-transient plot from a bench loop run folder: vctl and the output's timing error against time.

usage: benches/plot_lock.py RUNDIR OUT.png   (RUNDIR holds loop.raw and tie.txt from benches/loop.py)
"""
import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    d, out = sys.argv[1], sys.argv[2]
    tab = subprocess.run([os.path.join(ROOT, "meas", "blumeas"), "table", os.path.join(d, "loop.raw"), "vctl"],
                         capture_output=True, text=True, check=True).stdout
    tv = np.array([[float(x) for x in l.split()] for l in tab.splitlines()])
    tie = np.loadtxt(os.path.join(d, "tie.txt"))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a1.plot(tv[::20, 0] * 1e9, tv[::20, 1] * 1e3, lw=0.6)
    a1.set_ylabel("vctl (mV)")
    a1.axvspan(50, 150, color="0.92")
    a2.plot(tie[:, 0] * 1e9, tie[:, 1] * 1e12, ".", ms=1.5)
    a2.set_ylabel("timing error (ps)")
    a2.set_xlabel("time (ns); shaded: the locked window")
    a2.axvspan(50, 150, color="0.92")
    fig.suptitle("blusampler at typical, N = 20: whole transistor loop (bench loop), started 5e-4 fast and "
                 "25 ps off lock", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
