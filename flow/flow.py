#!/usr/bin/env python3
"""Bench flow: blu_ctrl through OpenROAD-flow-scripts on asap7 ($FLOW_HOME), with flow/config.mk and
flow/blu_ctrl.sdc, in a work folder outside the sources ($SIGNOFF_DIR/orfs, else build/flow/orfs); then the
routed design's power at the typical corner (flow/power.tcl). Prints, from OpenROAD's own reports:
ref_period_ns, div_period_ns (the final SDC), setup_slack_ns, hold_slack_ns (worst over the slow and fast
corners after routing), drc_violations (detailed routing), power_mw, area_um2, cells, util_pct. A step that
fails, or a report or section that is missing or cannot be read, fails the bench. Each step's wall and CPU
time, and the detailed router's pin access and iterations, go to DIR/stages.txt.
Usage: python3 flow/flow.py [--dir DIR]"""
import argparse
import json
import math
import os
import re
import resource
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


def hms(text):
    """Seconds of '[h:]m:s.ss' or 'hh:mm:ss'."""
    s = 0.0
    for part in text.split(":"):
        s = 60 * s + float(part)
    return s


def step_time(text):
    """Wall and CPU seconds of one step, from the 'Elapsed time' line its log ends with (None if none)."""
    m = re.findall(r"^Elapsed time: ([0-9:.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+) ", text, re.M)
    if not m:
        return None
    wall, user, sys_ = m[-1]
    return hms(wall), float(user) + float(sys_)


def route_steps(text):
    """The detailed router's CPU seconds: pin access, then each iteration with its violations."""
    rows = []
    pa = re.search(r"^\[INFO DRT-0166\] Complete pin access\.\n\[INFO DRT-0267\] cpu time = ([0-9:]+),", text, re.M)
    if pa:
        rows.append(("pin access", None, hms(pa.group(1))))
    for name, viol, cpu in re.findall(r"^\[INFO DRT-0195\] Start (\d+\w* [a-z ]+?) iteration\.\n"
                                      r"(?:(?!\[INFO DRT-0195\]).*\n)*?\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\n"
                                      r"(?:(?!\[INFO DRT-0195\]).*\n)*?\[INFO DRT-0267\] cpu time = ([0-9:]+),", text, re.M):
        rows.append((name, int(viol), hms(cpu)))
    return rows


def write_stages(logs, path, runs):
    """Each make run's wall and CPU time, each step's in the flow's order, and the detailed router's parts."""
    lines = [f"{'make run':<26} {'wall_s':>8} {'cpu_s':>8}"]
    lines += [f"{name:<26} {w:8.1f} {c:8.1f}" for name, w, c in runs]
    lines += ["", f"{'step':<26} {'wall_s':>8} {'cpu_s':>8}"]
    wall = cpu = 0.0
    for name in sorted(f for f in os.listdir(logs) if f.endswith(".log")):
        t = step_time(read(os.path.join(logs, name)))
        if t is None:
            lines.append(f"{name[:-4]:<26} {'-':>8} {'-':>8}  (no time in its log)")
            continue
        wall, cpu = wall + t[0], cpu + t[1]
        lines.append(f"{name[:-4]:<26} {t[0]:8.1f} {t[1]:8.1f}")
    lines.append(f"{'steps total':<26} {wall:8.1f} {cpu:8.1f}")
    route = os.path.join(logs, "5_2_route.log")
    if os.path.isfile(route):
        lines += ["", "detailed routing (5_2_route.log), CPU s:"]
        for name, viol, c in route_steps(read(route)):
            lines.append(f"  {name:<28} {c:8.0f}" + ("" if viol is None else f"  {viol} violations after"))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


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
    runs = []
    # the final report and SDC, without the flow's GDS merge, which no figure reads
    sub = os.path.join("asap7", DESIGN, "base")
    finish = [os.path.join(work, "logs", sub, "6_report.log"), os.path.join(work, "results", sub, "6_final.sdc")]
    for name, targets, extra, log in (("finish", finish, [], "flow.log"),
                                      ("run", ["run"], [f"RUN_SCRIPT={ROOT}/flow/power.tcl", "CORNERS=typ",
                                                        "RUN_LOG_NAME_STEM=7_power_typ"], "power.log")):
        logp = os.path.join(args.dir, log)
        w0, r0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(logp, "w") as f:
            r = subprocess.run(make + extra + targets, stdout=f, stderr=subprocess.STDOUT)
        r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        runs.append((f"{name} ({log})", time.time() - w0,
                     r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime))
        if r.returncode != 0:
            raise FlowError(f"make {name} failed (exit {r.returncode}), see {logp}")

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
    write_stages(logs, os.path.join(args.dir, "stages.txt"), runs)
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
