#!/usr/bin/env python3
"""The output's phase noise by source at one N: `model/blumodel --tables DIR --pn N`, drawn with the ring's
free-running noise, over the integration band (10 kHz to 100 MHz).

usage: python3 benches/plot_pn.py TABLES_DIR N OUT.png
The figure names the run that made it (command, commit, date) in its footer.
"""
import datetime
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    tables, n, out = argv[1], int(argv[2]), argv[3]
    cmd = [os.path.join(ROOT, "model", "blumodel"), "--tables", tables, "--pn", str(n)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise SystemExit(f"plot_pn: blumodel exited {r.returncode}: {r.stderr.strip()}")
    rows = [[float(x) for x in l.split()[1:]] for l in r.stdout.splitlines() if l.startswith("pn ")]
    head = [l for l in r.stdout.splitlines() if l.startswith("# f_hz")]
    if len(rows) < 10 or not head:
        raise SystemExit("plot_pn: blumodel printed no phase-noise table")
    d = np.array(rows)
    f = d[:, 0]
    total = 10 * np.log10(np.sum(10 ** (d[:, 2:] / 10), axis=1))
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.semilogx(f, d[:, 1], color="0.6", ls="--", lw=1, label="ring, free-running")
    for k, (name, c) in enumerate([("ring", "C0"), ("detector", "C1"), ("Rz", "C2"), ("reference", "C3")]):
        ax.semilogx(f, d[:, 2 + k], color=c, lw=2.4 if k == 0 else 1.2, label=name)
    ax.semilogx(f, total, color="k", lw=1.0, ls=":", label="output (sum)")
    ax.set_xlim(1e4, 1e8)       # the integration band
    ax.set_ylim(max(-200, np.floor(total.min() / 10) * 10 - 40), np.ceil(max(total.max(), d[:, 1].max()) / 10) * 10 + 5)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L (dBc/Hz)")
    ax.set_title(f"Phase noise by source, N = {n} ({os.path.basename(os.path.normpath(tables))}; "
                 f"{head[0].split(';')[1].strip(' )')}); estimate", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="upper right")
    fig.text(0.01, 0.01, f"python3 benches/plot_pn.py {tables} {n}  (commit {commit}, "
             f"{datetime.date.today().isoformat()})", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv)
