#!/usr/bin/env python3
"""Bench flow: blu_ctrl through OpenROAD-flow-scripts on asap7 ($FLOW_HOME), with flow/config.mk and
flow/blu_ctrl.sdc, in a work folder outside the sources ($SIGNOFF_DIR/orfs, else build/flow/orfs); then the
routed design's power at the typical corner (flow/power.tcl). Prints, from OpenROAD's own reports:
ref_period_ns, div_period_ns (the final SDC), setup_slack_ns, hold_slack_ns (worst over the slow and fast
corners after routing), drc_violations (detailed routing), power_mw, area_um2, cells, util_pct. A step that
fails, or a report or section that is missing or cannot be read, fails the bench.
Usage: python3 flow/flow.py [--dir DIR]"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "blu_ctrl"


class FlowError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, errors="replace") as f:
        return f.read()


def one(pattern, text, what, path):
    m = re.findall(pattern, text, re.M)
    if len(m) != 1:
        raise FlowError(f"{what}: expected one match of /{pattern}/ in {path}, found {len(m)}")
    return m[0]


def section(text, title, path):
    """The body of a report section '==== / TITLE / ----' up to the next section."""
    m = re.search(r"^=+\n" + re.escape(title) + r"\n-+\n(.*?)(?=^=+\n|\Z)", text, re.M | re.S)
    if not m:
        raise FlowError(f"no section '{title}' in {path}")
    return m.group(1)


def clock_period_ns(sdc, name, path):
    p = one(r"^create_clock -name " + re.escape(name) + r" -period ([0-9.]+) ", sdc, f"clock {name}", path)
    return float(p) / 1000.0


def path_slacks(body, title, path):
    slacks = [float(x) for x in re.findall(r"^\s+(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)$", body, re.M)]
    if not slacks:
        raise FlowError(f"no path slack in section '{title}' of {path}")
    return slacks


def worst_slacks_ns(rpt, path):
    """Worst setup and hold slack after routing, over every corner the flow loaded: setup from
    report_worst_slack, checked against the worst path of report_checks -path_delay max; hold from the
    worst path of report_checks -path_delay min (one path a group, each at its worst corner)."""
    body = section(rpt, "finish report_worst_slack", path)
    ws = float(one(r"^worst slack max (-?[0-9.]+)$", body, "worst setup slack", path))
    tmax = "finish report_checks -path_delay max"
    wmax = min(path_slacks(section(rpt, tmax, path), tmax, path))
    if abs(wmax - ws) > 0.01:
        raise FlowError(f"worst setup slack {ws} ps but {wmax} ps on the worst path of '{tmax}' in {path}")
    tmin = "finish report_checks -path_delay min"
    wmin = min(path_slacks(section(rpt, tmin, path), tmin, path))
    return ws / 1000.0, wmin / 1000.0


def drc_count(route_log, drc_rpt, log_path, rpt_path):
    """Violations after the last pass of detailed routing, which the log counts and the report lists."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", route_log, re.M)
    if not counts or "Complete detail routing." not in route_log:
        raise FlowError(f"no finished detailed routing with its violation count in {log_path}")
    n_log = int(counts[-1])
    n_rpt = len(re.findall(r"^\s*violation type:", drc_rpt, re.M))
    if n_log != n_rpt:
        raise FlowError(f"routing violations: {n_log} in {log_path} but {n_rpt} listed in {rpt_path}")
    return n_log


def power_mw(text, path):
    """Total power of report_power (W) in mW."""
    body = text.split("report_power", 1)[-1]
    tot = one(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+", body, "total power", path)
    try:
        w = float(tot[3])
    except ValueError:
        raise FlowError(f"total power {tot[3]!r} in {path}")
    if not math.isfinite(w) or w <= 0:
        raise FlowError(f"total power {w} in {path}")
    return w * 1e3


def area(text, path):
    a, u = one(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$", text, "design area", path)
    return float(a), float(u)


def cells(metrics_text, path):
    """Standard cells placed (fillers apart), from the flow's final metrics."""
    try:
        n = json.loads(metrics_text)["finish__design__instance__count__stdcell"]
    except (ValueError, KeyError, TypeError) as e:
        raise FlowError(f"no standard-cell count in {path}: {e}")
    if not isinstance(n, int) or n <= 0:
        raise FlowError(f"standard-cell count {n!r} in {path}")
    return n


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    args = ap.parse_args()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    # a fresh work folder: the flow's make would otherwise take an earlier run's results as up to date
    work = os.path.join(os.path.abspath(args.dir), "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    t0 = time.time()
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
            f"BLU_ROOT={ROOT}", "NUM_CORES=1"]
    for target, extra, log in (("finish", [], "flow.log"),
                               ("run", [f"RUN_SCRIPT={ROOT}/flow/power.tcl", "CORNERS=typ",
                                        "RUN_LOG_NAME_STEM=7_power_typ"], "power.log")):
        logp = os.path.join(args.dir, log)
        with open(logp, "w") as f:
            r = subprocess.run(make + extra + [target], stdout=f, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            raise FlowError(f"make {target} failed (exit {r.returncode}), see {logp}")

    sub = os.path.join("asap7", DESIGN, "base")
    res, rep, logs = (os.path.join(work, d, sub) for d in ("results", "reports", "logs"))
    sdc_p = os.path.join(res, "6_final.sdc")
    sdc = read(sdc_p)
    rpt_p = os.path.join(rep, "6_finish.rpt")
    rpt = read(rpt_p)
    setup, hold = worst_slacks_ns(rpt, rpt_p)
    route_p, drc_p = os.path.join(logs, "5_2_route.log"), os.path.join(rep, "5_route_drc.rpt")
    drc = drc_count(read(route_p), read(drc_p), route_p, drc_p)
    pw_p = os.path.join(logs, "7_power_typ.log")
    pw = power_mw(read(pw_p), pw_p)
    area_p = os.path.join(logs, "6_report.log")
    a_um2, util = area(read(area_p), area_p)
    met_p = os.path.join(logs, "6_report.json")
    n_cells = cells(read(met_p), met_p)
    print(f"ref_period_ns = {clock_period_ns(sdc, 'ref_clk', sdc_p):.3f}")
    print(f"div_period_ns = {clock_period_ns(sdc, 'div_clk', sdc_p):.3f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {drc}")
    print(f"power_mw = {pw:.4f}")
    print(f"area_um2 = {a_um2:.2f}")
    print(f"util_pct = {util:.1f}")
    print(f"cells = {n_cells}")
    print(f"runtime_s = {time.time() - t0:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
