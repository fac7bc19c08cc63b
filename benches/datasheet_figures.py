#!/usr/bin/env python3
"""Every figure the datasheet uses, from one sign-off run folder, into one CSV (doc/datasheet_figures.csv).

usage: python3 benches/datasheet_figures.py RUN LABEL OUT.csv [--absent GROUP]...
RUN is the layout of build/signoff/blusampler after `signoff run` (spec/values.csv, report.json and
spec/BENCH/CORNER/command.log); LABEL says which run it was. A missing file, report section or figure
fails with its name. --absent GROUP (power, flow) writes that group's figures as "not measured", for a run
made before its bench printed them; it fails if the run does print any of them, so it can hide nothing.
"""
import csv
import io
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from datasheet_spec import ABSENT_GROUPS, NOT_MEASURED, REQUIRED, header_line, unit_of  # noqa: E402


class FigureError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise FigureError(f"missing file {path}")
    return path


def read_log(path):
    """name = value lines of one command.log; a name printed twice with different values is ambiguous."""
    out = {}
    for line in open(need(path)):
        m = re.match(r"^(\w+) = (.*)$", line.rstrip("\n"))
        if not m:
            continue
        name, val = m.group(1), m.group(2).strip()
        if name in out and out[name] != val:
            out[name] = None                 # printed with two values: taken only if nothing needs it
        else:
            out[name] = val
    return out


def number(text, what):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise FigureError(f"{what}: not a number: {text!r}")
    if not math.isfinite(v):
        raise FigureError(f"{what}: not a finite number: {text!r}")
    return v


def extract(run, label, absent=()):
    for g in absent:
        if g not in ABSENT_GROUPS:
            raise FigureError(f"--absent {g}: not a group (groups: {', '.join(sorted(ABSENT_GROUPS))})")
    rows = []                                # (kind, name, where, value, unit, source)
    report = json.load(open(need(os.path.join(run, "report.json"))))
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise FigureError(f"report.json: no verdict (found {verdict!r})")
    rows.append(("run", "verdict", "", verdict, "", "signoff run"))
    try:
        items = {it["name"]: it for it in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError):
        raise FigureError("report.json: no checks.spec.items section")
    notes = report["checks"]["spec"].get("notes", [])
    limits = tomllib.load(open(os.path.join(ROOT, "signoff", "blusampler.limits.toml"), "rb"))
    values = {}
    with open(need(os.path.join(run, "spec", "values.csv"))) as f:
        rd = csv.DictReader(f)
        if rd.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise FigureError(f"spec/values.csv: header {rd.fieldnames}")
        for r in rd:
            values.setdefault(r["row"], []).append(r)
    for s in limits["spec"]:
        name = s["name"]
        if s.get("stretch"):
            # stretch rows are printed by signoff as notes, not items
            hit = [n for n in notes if n.startswith(f"stretch row {name},")]
            if len(hit) != 1:
                raise FigureError(f"report.json: no note for stretch row {name}")
            st = ("met" if ", met" in hit[0] else "missed" if ", missed" in hit[0] else
                  "not measured" if ", not measured" in hit[0] else None)
            if st is None:
                raise FigureError(f"report.json: stretch row {name}: unread note {hit[0]!r}")
        else:
            if name not in items:
                raise FigureError(f"report.json: no spec item {name}")
            st = items[name]["status"]
            if st not in ("pass", "fail", "error"):
                raise FigureError(f"report.json: spec item {name}: status {st!r}")
        rows.append(("state", name, "", st, "", "signoff run"))
        vals = values.get(name, [])
        if not vals:
            rows.append(("spec", name, "", NOT_MEASURED, s.get("unit", ""), "signoff run"))
        for r in vals:
            rows.append(("spec", name, r["where"], repr(number(r["value"], f"spec/values.csv {name} {r['where']}")),
                         r["unit"], r["netlist"]))
    logs = {}
    for kind, names, wheres in REQUIRED:
        for where in wheres:
            sub = where.replace(" temp=", "_temp_")
            path = os.path.join(run, "spec", "loop" if kind == "power" else kind, sub, "command.log")
            if kind in absent:
                if os.path.isfile(path):
                    got = [n for n in names if n in read_log(path)]
                    if got:
                        raise FigureError(f"--absent {kind}: {path} prints {', '.join(got)}")
                for n in names:
                    rows.append((kind, n, where, NOT_MEASURED, unit_of(n), "signoff run"))
                continue
            if path not in logs:
                logs[path] = read_log(path)
            log = logs[path]
            for n in names:
                if n not in log:
                    raise FigureError(f"{path}: no figure {n}")
                if log[n] is None:
                    raise FigureError(f"{path}: figure {n} printed with two values")
                rows.append((kind, n, where, repr(number(log[n], f"{path} {n}")), unit_of(n), "signoff run"))
    return rows


def write(rows, label, absent, out):
    buf = io.StringIO()
    buf.write(header_line(label, absent) + "\n")
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["kind", "name", "where", "value", "unit", "source"])
    for r in rows:
        w.writerow(r)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(buf.getvalue())
    os.replace(tmp, out)


def main(argv):
    args, absent = [], []
    i = 1
    while i < len(argv):
        if argv[i] == "--absent":
            if i + 1 >= len(argv):
                raise SystemExit(__doc__)
            absent.append(argv[i + 1])
            i += 2
        else:
            args.append(argv[i])
            i += 1
    if len(args) != 3:
        raise SystemExit(__doc__)
    run, label, out = args
    if not label.strip() or ";" in label or "\n" in label:
        raise SystemExit("datasheet_figures: LABEL must say which run this is, in one line without ';'")
    try:
        rows = extract(os.path.abspath(run), label, absent)
    except FigureError as e:
        raise SystemExit(f"datasheet_figures: {e}")
    write(rows, label, absent, out)
    print(f"wrote {out}: {len(rows)} figures")


if __name__ == "__main__":
    main(sys.argv)
