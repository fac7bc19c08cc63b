#!/usr/bin/env python3
"""Tuning curves of the ring at tt, ss and ff, each at 0 and 105 C, from one sign-off run folder: one panel a
corner, every band, the control window the oscillator bench used shaded.

usage: python3 benches/plot_tuning_corners.py RUN LABEL OUT.png
RUN is a sign-off run folder (spec/vco/C_temp_T/vco_curves.csv and command.log for C = tt, ss, ff and
T = 0, 105); a missing file, band or window figure fails with its name.
"""
import csv
import os
import re
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
TEMPS = [0, 105]


def read_curves(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot_tuning_corners: missing file {path}")
    curves = defaultdict(list)
    with open(path) as f:
        rd = csv.DictReader(f)
        if rd.fieldnames != ["band", "vctl_v", "freq_hz"]:
            raise SystemExit(f"plot_tuning_corners: {path}: header {rd.fieldnames}")
        for row in rd:
            try:
                curves[int(row["band"])].append((float(row["vctl_v"]), float(row["freq_hz"]) / 1e9))
            except (TypeError, ValueError):
                raise SystemExit(f"plot_tuning_corners: {path}: garbled line {row}")
    if sorted(curves) != list(range(16)):
        raise SystemExit(f"plot_tuning_corners: {path} does not hold bands 0..15")
    return curves


def read_window(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot_tuning_corners: missing file {path}")
    got = {}
    for line in open(path):
        m = re.match(r"^(vctl_lo_v|vctl_hi_v) = (\S+)$", line.strip())
        if m:
            got[m.group(1)] = float(m.group(2))
    for k in ("vctl_lo_v", "vctl_hi_v"):
        if k not in got:
            raise SystemExit(f"plot_tuning_corners: {path}: no figure {k}")
    return got["vctl_lo_v"], got["vctl_hi_v"]


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    run, label, out = argv[1], argv[2], argv[3]
    fig, axes = plt.subplots(1, 3, figsize=(9.6, 3.6), dpi=80, sharey=True)
    for ax, c in zip(axes, CORNERS):
        ax.axhspan(4.0, 5.0, color="tab:green", alpha=0.08)
        for t, style, shade in ((0, "-", "tab:blue"), (105, "--", "tab:red")):
            d = os.path.join(run, "spec", "vco", f"{c}_temp_{t}")
            curves = read_curves(os.path.join(d, "vco_curves.csv"))
            lo, hi = read_window(os.path.join(d, "command.log"))
            ax.axvspan(lo, hi, color=shade, alpha=0.07, lw=0)
            ax.axvline(lo, color=shade, lw=0.6, ls=style)
            ax.axvline(hi, color=shade, lw=0.6, ls=style)
            for b in range(16):
                pts = sorted(p for p in curves[b] if p[1] > 0)
                ax.plot([p[0] for p in pts], [p[1] for p in pts], style, lw=0.8, color=shade,
                        label=f"{t} C, window {lo:.3f}-{hi:.3f} V" if b == 0 else None)
        ax.set_title(f"{c}", fontsize=10)
        ax.set_xlabel("vctl (V)")
        ax.grid(alpha=0.3)
        ax.legend(loc="upper left", fontsize=6)
    axes[0].set_ylabel("ring frequency (GHz), bands 0-15")
    fig.suptitle(f"Ring tuning curves (schematic); {label}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80, metadata={"Software": None})
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
