#!/usr/bin/env python3
"""The model's lock sequence from reset: `model/blumodel --tables DIR --state N --trace CSV`, drawn as band
code, sequencer state, vctl and the lock flag against time (band search to the lock flag).

usage: python3 benches/plot_seq.py TABLES_DIR N OUT.png
The state names come from doc/logic.md's state table; the footer names the command and commit.
"""
import csv
import os
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def state_names():
    """{code: name} from the States table of doc/logic.md."""
    text = open(os.path.join(ROOT, "doc", "logic.md")).read()
    sec = text.split("\n## States\n", 1)
    if len(sec) != 2:
        raise SystemExit("plot_seq: doc/logic.md has no States section")
    names = {}
    for line in sec[1].split("\n## ", 1)[0].splitlines():
        m = re.match(r"^\| (\d+) \| (\w+) \|", line)
        if m:
            names[int(m.group(1))] = m.group(2)
    if not names:
        raise SystemExit("plot_seq: doc/logic.md's States section has no table")
    return names


def trace(tables, n, path):
    cmd = [os.path.join(ROOT, "model", "blumodel"), "--tables", tables, "--state", str(n), "--trace", path]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise SystemExit(f"plot_seq: blumodel exited {r.returncode}: {r.stderr.strip()}")
    rows = []
    with open(path) as f:
        rd = csv.DictReader(f)
        if rd.fieldnames != ["t_s", "state", "band", "pw", "vctl_v", "lock"]:
            raise SystemExit(f"plot_seq: trace header {rd.fieldnames}")
        for row in rd:
            rows.append((float(row["t_s"]), int(row["state"]), int(row["band"]), int(row["pw"]),
                         float(row["vctl_v"]), int(row["lock"])))
    if len(rows) < 10:
        raise SystemExit("plot_seq: the trace is empty")
    return rows


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    tables, n, out = argv[1], int(argv[2]), argv[3]
    names = state_names()
    with tempfile.TemporaryDirectory() as tmp:
        rows = trace(tables, n, os.path.join(tmp, "trace.csv"))
    # up to the lock flag's rise and 200 ns beyond
    t_lock = next((r[0] for r in rows if r[5]), None)
    if t_lock is None:
        raise SystemExit("plot_seq: the lock flag never rose")
    rows = [r for r in rows if r[0] <= t_lock + 200e-9]
    t = [r[0] * 1e6 for r in rows]
    order = []
    for r in rows:
        if not order or order[-1] != r[1]:
            order.append(r[1])
    ylev = {code: k for k, code in enumerate(dict.fromkeys(order))}
    commit = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    fig, ax = plt.subplots(4, 1, figsize=(6.4, 5.6), dpi=80, sharex=True,
                           gridspec_kw={"height_ratios": [1.2, 1.4, 1.2, 0.6]})
    ax[0].step(t, [r[2] for r in rows], where="post", color="C0", lw=1.2)
    ax[0].set_ylabel("band")
    ax[0].set_ylim(-0.5, 15.5)
    ax[1].step(t, [ylev[r[1]] for r in rows], where="post", color="C1", lw=1.2)
    ax[1].set_yticks(range(len(ylev)))
    ax[1].set_yticklabels([names.get(c, str(c)) for c in ylev], fontsize=7)
    ax[1].set_ylabel("state")
    ax[2].plot(t, [r[4] for r in rows], color="C2", lw=1.0)
    ax[2].set_ylabel("vctl (V)")
    ax[3].step(t, [r[5] for r in rows], where="post", color="C3", lw=1.2)
    ax[3].set_ylabel("lock")
    ax[3].set_yticks([0, 1])
    ax[3].set_xlabel("time (µs; reset released at 0.01 µs)")
    for a in ax:
        a.grid(alpha=0.3)
    ax[0].set_title(f"Model: cold lock from reset, N = {n}, {os.path.basename(os.path.normpath(tables))} tables "
                    f"(pw {rows[-1][3]})", fontsize=9)
    fig.text(0.01, 0.005, f"model/blumodel --tables {tables} --state {n} --trace; benches/plot_seq.py "
             f"(commit {commit})", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(out, dpi=80, metadata={"Software": None})
    print(f"wrote {out} ({os.path.getsize(out) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
