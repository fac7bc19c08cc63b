#!/usr/bin/env python3
"""make wireload2x: every bench again with the wire load doubled, and each figure's margin before and after.

ASAP7 draws no analog layout, so a doubled cwire (0.15 fF to 0.3 fF on every local net) stands in for it.
The benches come from the configuration (signoff/blusampler.toml), all but those that simulate no
transistor corner: the short ones at CORNER, loop and agree at typical, each by `signoff sim ... --corner C`
at 1x and with `--at cwire=0.3e-15` at 2x, one ngspice a run; the block decks by benches/blockdecks.py at
CORNER at 1x and 2x, one deck at a time. The heavy runs (loop, agree) go --heavy at a time beside the
short ones, which run one at a time. Every figure is held to the limits file's rows; a bench or deck that
fails shows as failed with its reason. Writes doc/wireload2x.md (or --doc) and keeps the runs in --out.

usage: benches/wireload2x.py [--corner tt] [--heavy 4] [--out build/wireload2x] [--doc doc/wireload2x.md]
"""
import argparse
import concurrent.futures
import os
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweep  # noqa: E402

CWIRE_2X = "0.3e-15"
HEAVY = ("loop", "agree")
LOADS = (("1x", []), ("2x", ["--at", f"cwire={CWIRE_2X}"]))


def sim_job(bench, corner, load, extra, out):
    folder = os.path.join(out, f"{bench}-{corner}-{load}")
    cmd = ["signoff", "sim", sweep.CONFIG, bench, "--corner", corner] + extra + ["--out", folder, "-j", "1"]
    return {"kind": "sim", "bench": bench, "corner": corner, "load": load, "cmd": cmd, "folder": folder,
            "log": os.path.join(sweep.ROOT, folder + ".log")}


def blocks_job(corner, load, extra, out):
    folder = os.path.join(out, f"blocks-{corner}-{load}")
    at = [a for a in extra if a != "--at"]
    cmd = (["python3", "benches/blockdecks.py", "--corner", corner, "-j", "1", "--dir", folder]
           + [x for a in at for x in ("--at", a)])
    return {"kind": "blocks", "bench": "blocks", "corner": corner, "load": load, "cmd": cmd,
            "log": os.path.join(sweep.ROOT, folder + ".log")}


def sim_table(bench, j1, j2, spec_rows, misses):
    """Markdown rows for one bench: each figure at 1x and 2x with its row, limit and margins."""
    f1, bad1 = sweep.sim_figures(j1["text"], bench, j1["folder"])
    f2, bad2 = sweep.sim_figures(j2["text"], bench, j2["folder"])
    k1 = {sweep.where_key(w, ("cwire",)): v for w, v in f1.items()}
    k2 = {sweep.where_key(w, ("cwire",)): v for w, v in f2.items()}
    lines = []
    for j, figs, bad in ((j1, k1, bad1), (j2, k2, bad2)):
        if bad or not figs:
            reason = "; ".join(bad[-3:]) or f"exit {j['rc']}, no figure printed"
            lines.append(f"| {bench} | {j['load']} | **failed**: {reason} (exit {j['rc']}, log {j['log']}) "
                         "| | | | | |")
            misses.append(f"{bench} at {j['corner']} {j['load']}: failed: {reason}")
    wheres = sorted(set(k1) | set(k2))
    for w in wheres:
        a, b = k1.get(w), k2.get(w)
        names = list(dict.fromkeys(list((a or {}).keys()) + list((b or {}).keys())))
        for n in names:
            v1 = (a or {}).get(n, [])
            v2 = (b or {}).get(n, [])
            rs = sweep.rows_for(f"{bench}.{n}", sweep.corner_of(w), spec_rows)
            if not rs:
                lines.append(f"| {bench}.{n} | {w} | — | {sweep.fmt_values(v1)} | {sweep.fmt_values(v2)} "
                             "| | | |")
                continue
            for r in rs:
                m1 = sweep.worst(r, v1) if v1 else None
                m2 = sweep.worst(r, v2) if v2 else None
                state = []
                for load, m in (("1x", m1), ("2x", m2)):
                    if m is None:
                        state.append(f"{load} not measured")
                    elif m[1] < 0:
                        state.append(f"{load} missed")
                if m2 is not None and m2[1] < 0 and not r.get("stretch"):
                    misses.append(f"row {r['name']} ({bench}.{n}, {w}) at 2x: {sweep.fmt(m2[0])} against "
                                  f"{sweep.limit_text(r)} (1x {sweep.fmt(m1[0]) if m1 else '—'})")
                lines.append(
                    f"| {bench}.{n} | {w} | {r['name']}: {sweep.limit_text(r)} "
                    f"| {sweep.fmt(m1[0]) if m1 else '—'} | {sweep.fmt(m2[0]) if m2 else '—'} "
                    f"| {sweep.fmt(m1[1]) if m1 else '—'} | {sweep.fmt(m2[1]) if m2 else '—'} "
                    f"| {', '.join(state) or 'met at both'} |")
    # rows of this bench that it never printed
    printed = {n for d in list(k1.values()) + list(k2.values()) for n in d}
    for r in spec_rows:
        bn, fn = r["figure"].split(".", 1)
        if bn == bench and fn not in printed and (k1 or k2):
            lines.append(f"| {r['figure']} | — | {r['name']}: {sweep.limit_text(r)} | not printed | not printed "
                         "| | | not measured by the bench |")
    return lines


def blocks_table(j1, j2, misses):
    f1, fail1 = sweep.parse_blocks(j1["text"])
    f2, fail2 = sweep.parse_blocks(j2["text"])
    lines = []
    for load, j, fail in (("1x", j1, fail1), ("2x", j2, fail2)):
        if j["rc"] != 0 and not fail:
            fail = {"(all)": f"exit {j['rc']}"}
        for d, why in fail.items():
            lines.append(f"| {d} | **failed** at {load}: {why} | | |")
            misses.append(f"block deck {d} at {j['corner']} {load}: failed: {why}")
    for d in dict.fromkeys(list(f1) + list(f2)):
        for n in dict.fromkeys(list(f1.get(d, {})) + list(f2.get(d, {}))):
            v1, v2 = f1.get(d, {}).get(n, []), f2.get(d, {}).get(n, [])
            ch = ""
            if len(v1) == 1 and len(v2) == 1 and v1[0] != 0:
                ch = f"{100 * (v2[0] - v1[0]) / abs(v1[0]):+.1f} %"
            lines.append(f"| {d}.{n} | {sweep.fmt_values(v1)} | {sweep.fmt_values(v2)} | {ch} |")
    return lines


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--heavy", type=int, default=4, help="loop and agree runs at a time")
    ap.add_argument("--out", default="build/wireload2x")
    ap.add_argument("--doc", default="doc/wireload2x.md")
    a = ap.parse_args()
    out = a.out                     # the commands run from the project's root
    os.makedirs(os.path.join(sweep.ROOT, out), exist_ok=True)
    commit, when = sweep.provenance()
    spec_rows = sweep.rows()

    configured = sweep.benches()
    ran, left = [], []
    for name, b in configured:
        if "no_corners" in b:
            left.append((name, f"no transistor corner ({b['no_corners']})"))
        else:
            ran.append(name)
    row_benches = dict.fromkeys(r["figure"].split(".")[0] for r in spec_rows)
    for name in row_benches:
        if name not in dict(configured):
            left.append((name, "rows in the limits file, but no bench of that name in the configuration yet"))

    heavy, short = [], []
    for name in ran:
        c = "tt" if name in HEAVY else a.corner
        for load, extra in LOADS:
            (heavy if name in HEAVY else short).append(sim_job(name, c, load, extra, out))
    for load, extra in LOADS:
        short.append(blocks_job(a.corner, load, extra, out))

    lock = threading.Lock()
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.heavy)) as hx, \
            concurrent.futures.ThreadPoolExecutor(max_workers=1) as sx:
        hf = [hx.submit(sweep.execute, j, lock) for j in heavy]
        sf = [sx.submit(sweep.execute, j, lock) for j in short]
        jobs = [f.result() for f in hf + sf]
    wall = time.time() - t0

    misses = []
    doc = [f"# Double wire load (cwire 0.15 fF and 0.3 fF)", "",
           f"Generated by benches/wireload2x.py (`make wireload2x CORNER={a.corner}`); do not edit. "
           f"Run of {when} on commit {commit}, pre-layout on ASAP7's predictive models. "
           "ASAP7 draws no analog layout, so the doubled wire load on every local net stands in for "
           "layout's parasitics (architecture, section 10). Every figure below was measured in this run, "
           "at both loads.", "",
           f"Benches run: {', '.join(ran)} (from the configuration), and the block decks of "
           f"benches/blockdecks.py. Short benches at {a.corner}; loop and agree at tt.", ""]
    if left:
        doc += ["Left out:", ""] + [f"- {n}: {why}" for n, why in left] + [""]
    doc += ["## Rows", "",
            "Margin: distance to the limit in the row's unit, positive when met (the nearer bound of a range). "
            "A figure with several values (the model's, one for each N) shows its worst against the row, and "
            "without a row its least … greatest.", "",
            "| figure | where | row: limit | 1x | 2x | margin 1x | margin 2x | state |",
            "|---|---|---|---|---|---|---|---|"]
    by = {(j["bench"], j["load"]): j for j in jobs}
    for name in ran:
        doc += sim_table(name, by[(name, "1x")], by[(name, "2x")], spec_rows, misses)
    doc += ["", f"## Block decks at {a.corner}", "",
            "The decks have no row of their own; their aims are in architecture section 3 and the review "
            "(doc/crossings.md holds them to those aims).", "",
            "| figure | 1x | 2x | change |", "|---|---|---|---|"]
    doc += blocks_table(by[("blocks", "1x")], by[("blocks", "2x")], misses)
    doc += ["", "## Misses at 2x", ""]
    doc += [f"- {m}" for m in misses] or ["None."]
    doc += ["", "## Runs", "", "| run | command | exit | wall min | CPU min |", "|---|---|---|---|---|"]
    tc = 0.0
    for j in jobs:
        tc += j["cpu"]
        doc.append(f"| {j['bench']} {j['corner']} {j['load']} | `{' '.join(j['cmd'])}` | {j['rc']} "
                   f"| {j['wall'] / 60:.1f} | {j['cpu'] / 60:.1f} |")
    doc += ["", f"The whole run: {wall / 60:.1f} min wall, {tc / 60:.1f} core-minutes of CPU."]
    text = "\n".join(doc) + "\n"
    path = os.path.join(sweep.ROOT, a.doc)
    with open(path, "w") as f:
        f.write(text)
    print(f"wrote {a.doc}: {len(misses)} misses at 2x")


if __name__ == "__main__":
    main()
