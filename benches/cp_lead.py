#!/usr/bin/env python3
"""The pump's charge against the model's passed pulse (review H11), from benches/cp_lead.sp: the pfd - dzd -
cp chain in the narrow window into the real filter, one lead a comparison.

The model's passed pulse is the lead beyond the side's narrow window (dz_narrow_s, dz_narrow_dn_s of the
tables' blocks.csv); this deck sets leads of that window plus SET_W and reads each comparison's charge into
vctl and z less the idle current, one run a side from the level.
The deck runs trap at steps up to TMAX, with step marks (Vmark) where the wide window's RC node ramps and at
every measure window's ends. Each side's charges are interpolated in its measured width (lead at the
pfd's pins less the window) onto GRID, and written in pumpq.csv's format, with pumpidle.csv from the same
quiet stretch, at the levels given (the control window's quarters by default). A failed measure, a missing
line, a lead that does not rise along its side or a grid point outside the measured widths fails.

By hand: python3 benches/cp_lead.py --corner C --tables DIR [--levels mid] [--dir RUN] [--out DIR]
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cp_charge  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches", "cp_lead.sp")
PORTS = {"pfd": ["vdd", "vss", "r", "d", "rst", "up", "dn"],
         "dzd": ["vdd", "vss", "up", "dn", "narrow", "clr", "upg", "dng", "aup", "adn"],
         "cp": ["vdd", "vss", "upg", "dng", "ib", "vctl", "z"],
         "lpf": ["vctl", "vss", "vmid", "hold", "z"],
         "bias": ["vdd", "vss", "en", "ib_gm", "ib_cp", "vmid"]}
# set passed pulses beyond the window (ps): inside it, every 0.5 ps through the flag's minimum and the
# charge's steep start, then wider where the charge runs straight in width (35 ps, interpolated between 25
# and 50, moved the table by under 0.5 %; without 160 the 200 ps point moved 1.4 % at ss), to the
# table's longest. The leads inside the window move nothing, but the first lead that passes follows the
# comparisons before it: without -2 ps it moved 0.034 fC (2.3 %) at ss.
SET_W = (-2, -1, 0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6, 8, 10, 13, 16, 20, 25, 50, 80, 120, 160, 205)
# the table's widths (ps)
GRID = (0.5, 1, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10, 13, 16, 20, 25, 35, 50, 80, 120, 200)
T0, TCMP, TEDGE = 12e-9, 8e-9, 20e-12
TMAX = 200e-12               # largest time step
TQ = (3e-9, 7.5e-9)          # the idle window (the deck's tq0, tq1)
# each comparison's charge from TA before its leading edge, for TCMP: from the inputs' falls and dz_clr's rise
# in the comparison before (for the first comparison, dz_clr's first rise), corners of the sources, so
# that no window ends inside a long step
TA = TCMP / 2
# Step marks (Vmark): a corner at the idle window's ends, so that it does not end inside a long step;
# and, for leads from MARK_LEAD, a corner every MARK_STEP from MARK_SPAN[0] after the leading edge to
# MARK_SPAN[1] after the lagging one, where the wide window's RC node ramps past its squaring inverter
# (as in the dead-zone deck's wide chains)
MARK_LEAD = 100e-12
MARK_STEP = 20e-12
MARK_SPAN = (120e-12, 250e-12)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETUP = re.compile(rf"^clsetup ({NUM}) ({NUM}) ({NUM})\s*$")
IDLE = re.compile(rf"^clidle ({NUM}) ({NUM})\s*$")
ROW = re.compile(rf"^clq (\d+) ({NUM}) ({NUM}) ({NUM}) ({NUM})\s*$")
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$")


def check_ports(run):
    import characterise
    for cell, want in PORTS.items():
        got = characterise.ports(run, cell)
        if got != want:
            raise BenchError(f"cp_lead.sp wires {cell} as {want}, the netlist has {got}")


def sources(dz, sgn, vdd):
    """cp_run.spice's Vr and Vd for one side (sgn 1: r leads, the up side; -1: d leads) through SET_W: the
    leading input rises at T0 + k TCMP, the other one the side's window dz plus the set lead later; both
    fall together with dz_clr's rise, their ramps on its corners, half a comparison after the leading edge
    (the falls do nothing in the pfd, and apart they cost the deck more steps); and Vmark."""
    edges = {"r": [], "d": []}
    first, second = ("r", "d") if sgn > 0 else ("d", "r")
    for k, w in enumerate(SET_W):
        t = T0 + k * TCMP
        edges[first].append((t, t + TCMP / 2 + TEDGE / 2))
        edges[second].append((t + dz + w * 1e-12, t + TCMP / 2 + TEDGE / 2))
    lines = []
    for name, ts in edges.items():
        pts = ["0 0"]
        for t, tf in ts:
            pts += [f"{t - TEDGE / 2:.6e} 0", f"{t + TEDGE / 2:.6e} {vdd}",
                    f"{tf - TEDGE / 2:.6e} {vdd}", f"{tf + TEDGE / 2:.6e} 0"]
        lines.append(f"V{name} {name}s 0 PWL(" + "\n+ ".join(pts) + ")")
    lines.append(mark_source(mark_times(dz)))
    return lines


def mark_times(dz):
    """Vmark's corners: the idle window's ends and the step marks of the long leads."""
    out = list(TQ)
    for k, w in enumerate(SET_W):
        lead = dz + w * 1e-12
        if lead >= MARK_LEAD:
            m = int((lead + MARK_SPAN[1] - MARK_SPAN[0]) / MARK_STEP + 1e-6) + 1
            out += [T0 + k * TCMP + MARK_SPAN[0] + i * MARK_STEP for i in range(m)]
    out = sorted(out)
    if any(b - a < 1e-12 for a, b in zip(out, out[1:])):
        raise BenchError("cp_lead: step marks closer than 1 ps")
    return out


def mark_source(times):
    """Vmark's line: a PWL toggling 0/1 V at each time."""
    pairs = [f"{t:.6e} {i % 2}" for i, t in enumerate(times)]
    return "\n".join(["Vmark mark 0 PWL(0 0"] + ["+ " + " ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]) + ")"


def parse(text, vc, ncmp):
    """(idle (iv, iz), rows [(k, lead_s, qv, qz)], points) of one run's log; charges signed into the node."""
    bad = [l.strip() for l in text.splitlines() if cp_charge.BAD.search(l)]
    if bad:
        raise BenchError("cp_lead: " + "; ".join(bad[:3]))
    setup = idle = points = None
    rows, done = {}, False
    for line in text.splitlines():
        line = line.strip()
        head = line.split(" ", 1)[0]
        if head not in ("clsetup", "clidle", "clq", "cldone"):
            if POINTS.match(line):
                points = int(POINTS.match(line).group(1))
            continue                      # the operating point's listing names nodes such as clr
        if head == "clsetup":
            m = SETUP.match(line)
            if not m or setup is not None:
                raise BenchError(f"cp_lead: setup line {line!r}")
            setup = tuple(float(x) for x in m.groups())
        elif head == "clidle":
            m = IDLE.match(line)
            if not m or idle is not None:
                raise BenchError(f"cp_lead: idle line {line!r}")
            idle = (float(m.group(1)), float(m.group(2)))
        elif head == "clq":
            m = ROW.match(line)
            if not m:
                raise BenchError(f"cp_lead: garbled line {line!r}")
            k = int(m.group(1))
            if k in rows:
                raise BenchError(f"cp_lead: comparison {k} twice")
            rows[k] = tuple(float(x) for x in m.groups()[1:])
        else:
            if line != "cldone" or done:
                raise BenchError(f"cp_lead: end line {line!r}")
            done = True
    if setup is None or idle is None or not done or points is None:
        raise BenchError("cp_lead: no setup, idle, time-point or end line (the deck did not finish)")
    if abs(setup[0] - vc) > 1e-6 or setup[2] != ncmp:
        raise BenchError(f"cp_lead: the deck ran vc {setup[0]} ncmp {setup[2]:g}, the step set {vc} {ncmp}")
    if sorted(rows) != list(range(1, ncmp + 1)):
        raise BenchError(f"cp_lead: comparisons {sorted(rows)[:3]}... ({len(rows)}), expected 1..{ncmp}")
    out = []
    for k in range(1, ncmp + 1):
        ok, lead, qv, qz = rows[k]
        if ok != 1:
            raise BenchError(f"cp_lead: a measure failed at comparison {k}")
        out.append((k, lead * 1e-12, qv, qz))
    return idle, out, points


def interp(x, xs, ys):
    """Linear interpolation; x outside xs fails."""
    if not xs[0] <= x <= xs[-1]:
        raise BenchError(f"cp_lead: width {x * 1e12:.2f} ps outside the measured {xs[0] * 1e12:.2f}.."
                         f"{xs[-1] * 1e12:.2f} ps")
    for i in range(1, len(xs)):
        if x <= xs[i]:
            f = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
            return ys[i - 1] + f * (ys[i] - ys[i - 1])
    return ys[-1]


def side_curve(rows, sgn, dz):
    """(widths, q_v, q_z) of one side, widths the lead beyond its window, charges positive in the pump's own
    direction; the widths must rise."""
    w = [sgn * r[1] - dz for r in rows]
    if any(b <= a for a, b in zip(w, w[1:])):
        raise BenchError(f"cp_lead: the {'up' if sgn > 0 else 'dn'} leads do not rise ({[x * 1e12 for x in w]} ps)")
    return w, [sgn * r[2] for r in rows], [sgn * r[3] for r in rows]


def table(vc, rows, dz_up, dz_dn):
    """pumpq.csv rows of one level at GRID."""
    n = len(SET_W)
    if len(rows) != 2 * n:
        raise BenchError(f"cp_lead: {len(rows)} comparisons, expected {2 * n}")
    for r in rows[:n]:
        if r[1] <= 0:
            raise BenchError(f"cp_lead: up comparison {r[0]} has lead {r[1] * 1e12:.2f} ps")
    for r in rows[n:]:
        if r[1] >= 0:
            raise BenchError(f"cp_lead: dn comparison {r[0]} has lead {r[1] * 1e12:.2f} ps")
    uw, uv, uz = side_curve(rows[:n], 1, dz_up)
    dw, dv, dz_ = side_curve(rows[n:], -1, dz_dn)
    out = []
    for g in GRID:
        w = g * 1e-12
        out.append((vc, w, interp(w, uw, uv), interp(w, uw, uz), interp(w, dw, dv), interp(w, dw, dz_)))
    return out


HELD = ("v(vctl)", "v(z)", "v(qv)", "v(qz)")      # the .ic's nodes and their sensors' far ends: no .nodeset


def nodeset(names, values):
    """cp_nodeset.spice's text: a .nodeset of every circuit node of the operating point but the .ic's (the
    devices' inner nodes, named n.INST#NODE, left out)."""
    return spice.nodeset_text(names, values, "cp_lead",
                              "the deck's own operating point at this level (benches/cp_lead.py)", skip=HELD)


def op_point(run, work, vc, dz):
    """The deck's operating point at level vc (opmode = 1: the .ic held, no .nodeset): cp_nodeset.spice's
    text. The sources are at 0 V at t = 0, so both sides' runs share it."""
    with open(os.path.join(work, "cp_nodeset.spice"), "w") as f:
        f.write("* none: this run solves the operating point\n")
    with open(os.path.join(work, "cp_run.spice"), "w") as f:
        f.write("* the operating point's run (benches/cp_lead.py)\n")
        f.write(f".param vc={vc:.6f} ncmp={len(SET_W)} tmax={TMAX:.3e} opmode=1\n")
        f.write("\n".join(sources(dz, 1, run.vdd)) + "\n")
    raw = os.path.join(work, "cp_op.raw")
    spice.op_run(DECK, work, raw, os.path.join(work, f"cp_op_{vc * 1e3:.1f}mV.log"), cp_charge.BAD, "clop", "cp_lead")
    return nodeset(*spice.first_point(run, raw, "cp_lead"))


def run_side(run, work, vc, dz, sgn, log, ns):
    """One side's run at level vc from its operating point ns (cp_nodeset.spice's text): ((i_v, i_z) idle,
    rows, time points)."""
    side = "up" if sgn > 0 else "dn"
    with open(os.path.join(work, "cp_nodeset.spice"), "w") as f:
        f.write(ns)
    with open(os.path.join(work, "cp_run.spice"), "w") as f:
        f.write("* this run's level, side and leads (benches/cp_lead.py)\n")
        f.write(f".param vc={vc:.6f} ncmp={len(SET_W)} tmax={TMAX:.3e} opmode=0\n")
        f.write("\n".join(sources(dz, sgn, run.vdd)) + "\n")
    logf = os.path.join(work, f"cp_lead_{vc * 1e3:.1f}mV_{side}.log")
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", DECK], cwd=work, env=dict(os.environ, SPICE_USERINIT_DIR=work),
                            stdout=lf, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on cp_lead.sp (log {logf})")
    idle, rows, points = parse(open(logf, errors="replace").read(), round(vc, 6), len(SET_W))
    if log:
        log(f"cp_lead vc {vc:.4f} V, {side}: {points} time points")
    return idle, rows, points


def run_level(run, work, vc, dz_up, dz_dn, log):
    """Both sides at level vc, each in its own run from the level: one side after the other in one run left
    the second side 31 mV above the level (tt, 0.305 V), and taking them in turn moved the first charges
    beyond the window by up to 0.17 fC (14 %, ss, 3 ps), where the charge rises 2 fC a picosecond and
    follows the comparison before. Idle currents: the mean of the two runs' quiet stretches."""
    ns = op_point(run, work, vc, dz_up)
    iu, up, pu = run_side(run, work, vc, dz_up, 1, log, ns)
    idn, dn, pd = run_side(run, work, vc, dz_dn, -1, log, ns)
    n = len(SET_W)
    dn = [(n + k, lead, qv, qz) for k, lead, qv, qz in dn]
    return (0.5 * (iu[0] + idn[0]), 0.5 * (iu[1] + idn[1])), up + dn, pu + pd


def measure(run, out, dz_up, dz_dn, levels, log=None):
    """pumpq.csv and pumpidle.csv into out at the given vctl levels; returns (qrows, idle, raw, points)."""
    check_ports(run)
    work = run.path("cp_lead")
    os.makedirs(work, exist_ok=True)
    for src, name in ((run.header, "header.spice"), (run.netlist, "cells.spice")):
        shutil.copyfile(src, os.path.join(work, name))
    shutil.copyfile(os.path.join(run.dir, ".spiceinit"), os.path.join(work, ".spiceinit"))
    qrows, idle, raw, points = [], [], [], 0
    for vc in levels:
        vc = round(vc, 6)
        i, rows, p = run_level(run, work, vc, dz_up, dz_dn, log)
        qrows += table(vc, rows, dz_up, dz_dn)
        idle.append((vc, i[0], i[1]))
        raw.append((vc, rows))
        points += p
    cp_charge.write_tables(out, qrows, idle)
    return qrows, idle, raw, points


def main():
    argv = sys.argv[1:]
    opts = {}
    for k in ("--tables", "--levels", "--out"):
        if k in argv:
            i = argv.index(k)
            opts[k] = argv[i + 1]
            del argv[i:i + 2]
    if "--tables" not in opts:
        raise BenchError("cp_lead: --tables DIR (its blocks.csv gives the windows and the control window)")
    b = dict(line.strip().split(",", 1) for line in open(os.path.join(opts["--tables"], "blocks.csv")))
    dz_up, dz_dn = float(b["dz_narrow_s"]), float(b["dz_narrow_dn_s"])
    lo, hi = float(b["vctl_lo_v"]), float(b["vctl_hi_v"])
    levels = cp_charge.levels(lo, hi)
    if opts.get("--levels") == "mid":
        levels = [levels[1]]
    elif opts.get("--levels") not in (None, "all"):
        raise BenchError("cp_lead: --levels mid or all")
    run = spice.Run("cp_lead", argv, cells=["pfd", "dzd", "cp", "lpf", "bias"])
    out = opts.get("--out", run.dir)
    qrows, idle, raw, points = measure(run, out, dz_up, dz_dn, levels,
                                       log=lambda m: print(f"# {m}", file=sys.stderr, flush=True))
    print(f"# {run.corner} {run.temp:g} C, narrow window up / dn {dz_up * 1e12:.2f} / {dz_dn * 1e12:.2f} ps: "
          f"tables in {out} ({points} time points)")
    print("# measured: vctl_v side lead_ps width_ps q_v_fC q_z_fC")
    n = len(SET_W)
    for vc, rows in raw:
        for i, r in enumerate(rows):
            sgn = 1 if i < n else -1
            w = sgn * r[1] - (dz_up if sgn > 0 else dz_dn)
            print(f"{vc:.4f} {'up' if sgn > 0 else 'dn'} {r[1] * 1e12:8.2f} {w * 1e12:7.2f} "
                  f"{sgn * r[2] * 1e15:8.3f} {sgn * r[3] * 1e15:8.3f}")
    print("# vctl_v i_idle_v_nA i_idle_z_nA")
    for vc, iv, iz in idle:
        print(f"{vc:.4f} {iv * 1e9:9.4f} {iz * 1e9:9.4f}")
    spice.figure("runtime_s", run.runtime(), "%.1f")


if __name__ == "__main__":
    spice.main(main)
