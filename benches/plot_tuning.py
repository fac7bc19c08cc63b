#!/usr/bin/env python3
"""Tuning curves of the ring: f against vctl for all 16 bands, the control window shaded.

usage: python3 benches/plot_tuning.py RUN_DIR/vco_curves.csv LO HI [OUT.png]
LO and HI are the window the vco bench printed (vctl_lo_v, vctl_hi_v); OUT defaults to doc/tuning_tt.png.
"""
import csv
import os
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    path, lo, hi = argv[1], float(argv[2]), float(argv[3])
    out = argv[4] if len(argv) == 5 else os.path.join(ROOT, "doc", "tuning_tt.png")
    curves = defaultdict(list)
    with open(path) as f:
        for row in csv.DictReader(f):
            curves[int(row["band"])].append((float(row["vctl_v"]), float(row["freq_hz"]) / 1e9))
    if sorted(curves) != list(range(16)):
        raise SystemExit(f"plot_tuning: {path} does not hold bands 0..15")

    fig, ax = plt.subplots(figsize=(6.0, 4.2), dpi=100)
    ax.axvspan(lo, hi, color="0.88", label=f"control window {lo:.2f}-{hi:.2f} V")
    ax.axhspan(4.0, 5.0, color="tab:green", alpha=0.08, label="4.0-5.0 GHz")
    cmap = plt.get_cmap("viridis")
    for b in range(16):
        pts = sorted(p for p in curves[b] if p[1] > 0)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "-o", ms=2.5, lw=1.0, color=cmap(b / 15))
        if pts:
            ax.text(pts[-1][0] + 0.008, pts[-1][1], str(b), fontsize=6, va="center")
    ax.set_xlabel("vctl (V)")
    ax.set_ylabel("ring frequency (GHz)")
    ax.set_title("ring tuning curves, bands 0 (bottom) to 15 (top)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
