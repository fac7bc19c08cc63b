#!/usr/bin/env python3
"""Every figure the datasheet uses, from one sign-off run folder, into one CSV (doc/datasheet_figures.csv).

usage: python3 benches/datasheet_figures.py RUN LABEL OUT.csv [--absent GROUP]...
RUN is the layout of build/signoff/blusampler after `signoff run` (spec/values.csv, report.json and
spec/BENCH/CORNER/command.log); LABEL says which run it was. A missing file, report section or figure
fails with its name. From each corner's block tables (spec/model/CORNER/tables) it also reads the pump's
currents at vmid with the filter, and runs the model's review case R7/S3 (model/tests/cases --only r7) on them. --absent GROUP (power, flow) writes that group's figures as "not measured", for a run
made before its bench printed them; it fails if the run does print any of them, so it can hide nothing.
"""
import csv
import io
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from datasheet_spec import (ABSENT_GROUPS, CORNERS, NOT_MEASURED, REQUIRED, WARMUP_NS, header_line,  # noqa: E402
                            limits_with_rows, unit_of)

CASES_BIN = os.path.join(ROOT, "model", "tests", "cases")
PUMP_HEADER = ["vctl_v", "i_up_a", "i_dn_a", "i_up_z_a", "i_dn_z_a"]
# the fll figures from pump.csv's columns, read at vmid
PUMP_AT_VMID = [("i_v_up_a", "i_up_a"), ("i_v_dn_a", "i_dn_a"), ("i_z_up_a", "i_up_z_a"), ("i_z_dn_a", "i_dn_z_a")]
R7_NAME = "R7/S3 warm-up with the band kept"
R7_LINE = re.compile(r"^(PASS|FAIL) R7/S3 warm-up with the band kept: N=(\d+): band (\d+) -> (\d+), (\d+) lock drops, "
                     r"outage (\d+) ns over the (\d+(?:\.\d+)?) us warm-up, locked at the end ([01])$")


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


def read_blocks(path):
    """blocks.csv (name,value) as {name: text}; a short line or a name given twice fails."""
    out = {}
    with open(need(path), newline="") as f:
        rd = csv.reader(f)
        if next(rd, None) != ["name", "value"]:
            raise FigureError(f"{path}: header is not name,value")
        for k, row in enumerate(rd, 2):
            if len(row) != 2 or not row[0]:
                raise FigureError(f"{path}:{k}: garbled line")
            if row[0] in out:
                raise FigureError(f"{path}:{k}: {row[0]} given twice")
            out[row[0]] = row[1]
    return out


def read_pump(path):
    """pump.csv as {column: values}, vctl_v strictly rising, currents magnitudes (>= 0)."""
    cols = {c: [] for c in PUMP_HEADER}
    with open(need(path), newline="") as f:
        rd = csv.reader(f)
        head = next(rd, None)
        if head != PUMP_HEADER:
            raise FigureError(f"{path}: header {head}, not {','.join(PUMP_HEADER)}")
        for k, row in enumerate(rd, 2):
            if len(row) != len(PUMP_HEADER):
                raise FigureError(f"{path}:{k}: {len(row)} fields, not {len(PUMP_HEADER)}")
            for c, text in zip(PUMP_HEADER, row):
                v = number(text, f"{path}:{k} {c}")
                if c != "vctl_v" and v < 0:
                    raise FigureError(f"{path}:{k}: {c} is negative; the pump's currents are magnitudes")
                cols[c].append(v)
    x = cols["vctl_v"]
    if len(x) < 2:
        raise FigureError(f"{path}: fewer than two points")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise FigureError(f"{path}: vctl_v is not strictly rising")
    return cols


def interpolate(x, y, v, what):
    """y at v, linear between the two points around it; v outside x fails (no extrapolation, no clamping)."""
    if not x[0] <= v <= x[-1]:
        raise FigureError(f"{what}: {v!r} lies outside the table's {x[0]!r} to {x[-1]!r}")
    for i in range(1, len(x)):
        if v <= x[i]:
            t = (v - x[i - 1]) / (x[i] - x[i - 1])
            return y[i - 1] + t * (y[i] - y[i - 1])


def fll_figures(tables):
    """[(name, value)]: the pump's currents at the corner's vmid (pump.csv, blocks.csv) and Rz, Cz, Cp."""
    bp = os.path.join(tables, "blocks.csv")
    blocks = read_blocks(bp)
    val = {}
    for k in ("vmid_v", "rz_ohm", "cz_f", "cp_f"):
        if k not in blocks:
            raise FigureError(f"{bp}: no {k}")
        val[k] = number(blocks[k], f"{bp} {k}")
        if val[k] <= 0:
            raise FigureError(f"{bp}: {k} = {blocks[k]} is not positive")
    pp = os.path.join(tables, "pump.csv")
    pump = read_pump(pp)
    for name, col in PUMP_AT_VMID:
        val[name] = interpolate(pump["vctl_v"], pump[col], val["vmid_v"], f"{pp}: vmid_v for {col}")
    return [(n, val[n]) for n in ("vmid_v", "i_v_up_a", "i_v_dn_a", "i_z_up_a", "i_z_dn_a", "rz_ohm", "cz_f", "cp_f")]


def read_warmup(text, returncode, what):
    """R7/S3's output (cases --only r7) as its worst outage and lock drops over N, the number of N whose band
    changed, and the warm-up's length. A non-zero exit, a failed check, an unread line, a missing or repeated N
    fails."""
    lines = text.rstrip("\n").split("\n") if text.strip() else []
    if returncode != 0:
        failed = [l for l in lines if l.startswith("FAIL")]
        raise FigureError(f"{what}: exit {returncode}" + (": " + "; ".join(failed) if failed else ""))
    per_n, ramps, summary = {}, set(), None
    for k, line in enumerate(lines, 1):
        m = R7_LINE.match(line)
        if m:
            if summary is not None:
                raise FigureError(f"{what}: line {k} follows the summary: {line!r}")
            st, n, b0, b1, drops, out, ramp, locked = m.groups()
            n = int(n)
            if st != "PASS" or locked != "1":
                raise FigureError(f"{what}: {R7_NAME} at N={n} did not pass: {line!r}")
            if n in per_n:
                raise FigureError(f"{what}: N={n} printed twice")
            per_n[n] = (int(b0), int(b1), int(drops), int(out))
            ramps.add(float(ramp))
            continue
        if re.match(r"^runtime_s = \d+(\.\d+)?$", line) and summary is None:
            continue
        m = re.match(r"^(\d+) passed, (\d+) failed$", line)
        if m and summary is None:
            summary = (int(m.group(1)), int(m.group(2)))
            continue
        raise FigureError(f"{what}: line {k} unreadable: {line!r}")
    if summary is None:
        raise FigureError(f"{what}: no closing 'N passed, M failed' line")
    if summary != (len(per_n), 0):
        raise FigureError(f"{what}: closing line says {summary[0]} passed, {summary[1]} failed, "
                          f"but {len(per_n)} checks were read")
    if sorted(per_n) != WARMUP_NS:
        raise FigureError(f"{what}: N = {sorted(per_n)} printed, not {WARMUP_NS}")
    if len(ramps) != 1:
        raise FigureError(f"{what}: warm-up lengths differ: {sorted(ramps)}")
    return {"outage_ns": float(max(v[3] for v in per_n.values())),
            "lock_drops": float(max(v[2] for v in per_n.values())),
            "band_changes": float(sum(v[0] != v[1] for v in per_n.values())),
            "ramp_us": ramps.pop()}


def run_warmup(cases_bin, tables):
    if not os.path.isfile(cases_bin) or not os.access(cases_bin, os.X_OK):
        raise FigureError(f"missing case binary {cases_bin} (make -C model tests/cases)")
    r = subprocess.run([cases_bin, "--tables", tables, "--only", "r7"], capture_output=True, text=True)
    what = f"{cases_bin} --tables {tables} --only r7"
    if r.returncode != 0 and r.stderr.strip():
        what += f" ({r.stderr.strip().splitlines()[-1]})"
    return read_warmup(r.stdout, r.returncode, what)


def model_revision():
    """The last commit that changed the case binary's sources (model/, rtl/, meas/), marked when they differ from
    it; unlike HEAD it stays the same until the model changes."""
    try:
        rev = subprocess.run(["git", "-C", ROOT, "log", "-1", "--format=%h", "--", "model", "rtl", "meas"],
                             capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--", "model", "rtl", "meas"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise FigureError(f"git cannot name the model's commit: {e}")
    if not re.match(r"^[0-9a-f]{7,}$", rev):
        raise FigureError(f"git rev-parse printed {rev!r}")
    return rev + (" with uncommitted changes" if dirty else "")


def warmup_source(rev, corner):
    return f"model case R7/S3 (cases --only r7) of commit {rev} on spec/model/{corner}/tables"


def extract(run, label, absent=(), cases_bin=CASES_BIN, revision=None):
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
    limits = limits_with_rows(ROOT)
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
    rev = revision if revision is not None else model_revision()
    for c in CORNERS:
        tables = os.path.join(run, "spec", "model", c, "tables")
        for n, v in fll_figures(tables):
            rows.append(("fll", n, c, repr(v), unit_of(n), f"signoff run: spec/model/{c}/tables"))
        for n, v in run_warmup(cases_bin, tables).items():
            rows.append(("warmup", n, c, repr(v), unit_of(n), warmup_source(rev, c)))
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
