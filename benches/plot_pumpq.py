#!/usr/bin/env python3
"""Charge per passed pulse into vctl against width, up and dn, from pumpq.csv tables (benches/cp_charge.py),
at the middle level of each table, with I W beside them.

usage: benches/plot_pumpq.py OUT.png CURRENT_A LABEL=DIR [LABEL=DIR ...] [--xlabel TEXT]
CURRENT_A is the pump's DC current into vctl at that level, for the I W line; the width axis is the pump's
input unless --xlabel names another (benches/cp_lead.py's tables count from the narrow window).
"""
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def middle_rows(path):
    with open(path) as f:
        rows = [{k: float(v) for k, v in r.items()} for r in csv.DictReader(f)]
    if not rows:
        raise SystemExit(f"{path}: no rows")
    levels = sorted({r["vctl_v"] for r in rows})
    if len(levels) != 3:
        raise SystemExit(f"{path}: {len(levels)} vctl levels, expected 3")
    return levels[1], [r for r in rows if r["vctl_v"] == levels[1]]


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    xlabel = "pulse width at the pump's input (ps)"
    if "--xlabel" in argv:
        i = argv.index("--xlabel")
        xlabel = argv[i + 1]
        argv = argv[:i] + argv[i + 2:]
    out, cur = argv[0], float(argv[1])
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    wmax = 0.0
    for item in argv[2:]:
        label, _, d = item.partition("=")
        vc, rows = middle_rows(os.path.join(d, "pumpq.csv"))
        w = [r["width_s"] * 1e12 for r in rows]
        wmax = max(wmax, max(w))
        ax.plot(w, [r["q_up_v_c"] * 1e15 for r in rows], "o-", ms=3, label=f"{label}, up")
        ax.plot(w, [r["q_dn_v_c"] * 1e15 for r in rows], "s--", ms=3, label=f"{label}, dn")
    ax.plot([0, wmax], [0, cur * wmax * 1e-12 * 1e15], "k:", lw=1, label="I W")
    ax.set_xlabel(xlabel)
    ax.set_ylabel("charge into / out of vctl (fC)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1:])
