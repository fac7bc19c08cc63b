#!/usr/bin/env python3
"""The frequency loop's pump: charge per passed pulse into vctl and the Rz-Cz junction, and its idle
currents (review H11, H12), from the plain deck benches/cp_charge.sp.

The deck runs once at each of three vctl levels (the control window's lower quarter, middle and upper
quarter), one ngspice at a time: eight up pulses, then eight dn pulses of the same set widths, 8 ns apart,
into the real filter. Its log is read strictly: a missing, garbled, repeated or extra line, a failed
measure (-1), a setup line off the run's level or an error line fails the step. Two tables go into the
output folder: pumpq.csv (charges positive in each pump's own direction: up into the node, dn out of it;
width the mean of the up and dn pulses' widths at the pump's input) and pumpidle.csv (signed, positive
into the node).

By hand: python3 benches/cp_charge.py --corner tt --dir DIR (tables into DIR); characterise calls measure().
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches", "cp_charge.sp")
PORTS = {"cp": ["vdd", "vss", "upg", "dng", "ib", "vctl", "z"],
         "lpf": ["vctl", "vss", "vmid", "hold", "z"],
         "bias": ["vdd", "vss", "en", "ib_gm", "ib_cp", "vmid"]}
NPULSE = 8                        # pulses a side, as the deck's w1..w8
QUARTERS = (0.25, 0.5, 0.75)      # vctl levels across the control window
# widths at the pump's input: up and dn of one set width within this of each other
WIDTH_TOL = (6e-12, 0.10)         # absolute, relative: the up driver is the slower at ss
BAD = re.compile(r"\berror\b|aborted|timestep too small|no such vector|no convergence|not available|"
                 r"source stepping failed|failed!", re.I)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETUP = re.compile(rf"^cpsetup ({NUM}) ({NUM})\s*$")
IDLE = re.compile(rf"^cpidle ({NUM}) ({NUM})\s*$")
ROW = re.compile(rf"^cpq (\d+) ({NUM}) ({NUM}) ({NUM}) ({NUM})\s*$")
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$")
HEAD_Q = "vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c"
HEAD_IDLE = "vctl_v,i_idle_v_a,i_idle_z_a"


def check_ports(run):
    import characterise
    for cell, want in PORTS.items():
        got = characterise.ports(run, cell)
        if got != want:
            raise BenchError(f"cp_charge.sp wires {cell} as {want}, the netlist has {got}")


def parse(text, vc):
    """The deck's log at level vc: (idle (i_v, i_z) in A, rows [(sign, width_s, q_v_c, q_z_c)] in the
    deck's order, time points). Charges are signed into the node, as the deck prints them."""
    bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
    if bad:
        raise BenchError("cp_charge: " + "; ".join(bad[:3]))
    setup = idle = points = None
    rows, done = {}, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("cpsetup"):
            m = SETUP.match(line)
            if not m or setup is not None:
                raise BenchError(f"cp_charge: setup line {line!r}")
            setup = float(m.group(1))
        elif line.startswith("cpidle"):
            m = IDLE.match(line)
            if not m or idle is not None:
                raise BenchError(f"cp_charge: idle line {line!r}")
            idle = (float(m.group(1)), float(m.group(2)))
        elif line.startswith("cpq"):
            m = ROW.match(line)
            if not m:
                raise BenchError(f"cp_charge: garbled line {line!r}")
            k = int(m.group(1))
            if k in rows:
                raise BenchError(f"cp_charge: pulse {k} twice")
            rows[k] = [float(x) for x in m.groups()[1:]]
        elif line.startswith("cpdone"):
            if line != "cpdone" or done:
                raise BenchError(f"cp_charge: end line {line!r}")
            done = True
        elif line.startswith("cp"):
            raise BenchError(f"cp_charge: unparsed line {line!r}")
        elif POINTS.match(line):
            points = int(POINTS.match(line).group(1))
    if setup is None or idle is None or not done:
        raise BenchError("cp_charge: no setup, idle or end line (the deck did not finish)")
    if abs(setup - vc) > 1e-6:
        raise BenchError(f"cp_charge: the deck ran vc = {setup}, the step set {vc}")
    if -1.0 in idle:
        raise BenchError(f"cp_charge: an idle measure failed ({idle})")
    if sorted(rows) != list(range(1, 2 * NPULSE + 1)):
        raise BenchError(f"cp_charge: pulses {sorted(rows)} ({len(rows)}), expected 1..{2 * NPULSE}")
    if points is None:
        raise BenchError("cp_charge: no time-point count")
    out = []
    for k in range(1, 2 * NPULSE + 1):
        sg, w, qv, qz = rows[k]
        if -1.0 in (w, qv, qz):
            raise BenchError(f"cp_charge: a measure failed at pulse {k}: {rows[k]}")
        want = 1.0 if k <= NPULSE else -1.0
        if sg != want:
            raise BenchError(f"cp_charge: pulse {k} has sign {sg:g}, expected {want:g}")
        if not w > 0:
            raise BenchError(f"cp_charge: pulse {k} has width {w} ps")
        out.append((int(sg), w * 1e-12, qv, qz))
    return idle, out, points


def table(vc, rows):
    """pumpq.csv rows of one level: (vctl, width, q_up_v, q_up_z, q_dn_v, q_dn_z), each pump's charge
    positive in its own direction, width the mean of the up and dn pulses'. Widths must rise along each
    side, and the up and dn pulses of one set width must agree within WIDTH_TOL."""
    up = [r for r in rows if r[0] > 0]
    dn = [r for r in rows if r[0] < 0]
    if len(up) != NPULSE or len(dn) != NPULSE:
        raise BenchError(f"cp_charge: {len(up)} up and {len(dn)} dn pulses, expected {NPULSE} each")
    for name, side in (("up", up), ("dn", dn)):
        w = [r[1] for r in side]
        if any(b <= a for a, b in zip(w, w[1:])):
            raise BenchError(f"cp_charge: the {name} widths do not rise ({[x * 1e12 for x in w]} ps)")
    out = []
    for u, d in zip(up, dn):
        if abs(u[1] - d[1]) > WIDTH_TOL[0] + WIDTH_TOL[1] * max(u[1], d[1]):
            raise BenchError(f"cp_charge: up width {u[1] * 1e12:.2f} ps and dn width {d[1] * 1e12:.2f} ps "
                             f"of one set width differ")
        out.append((vc, 0.5 * (u[1] + d[1]), u[2], u[3], -d[2], -d[3]))
    return out


def levels(lo, hi):
    """The three vctl levels: the control window's lower quarter, middle and upper quarter."""
    if not hi > lo:
        raise BenchError(f"cp_charge: empty control window {lo}..{hi} V")
    return [lo + f * (hi - lo) for f in QUARTERS]


def write_tables(out, qrows, idle):
    """pumpq.csv and pumpidle.csv into out."""
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "pumpq.csv"), "w") as f:
        f.write(HEAD_Q + "\n")
        for r in qrows:
            f.write(f"{r[0]:.4f},{r[1]:.4e},{r[2]:.5e},{r[3]:.5e},{r[4]:.5e},{r[5]:.5e}\n")
    with open(os.path.join(out, "pumpidle.csv"), "w") as f:
        f.write(HEAD_IDLE + "\n")
        for vc, iv, iz in idle:
            f.write(f"{vc:.4f},{iv:.5e},{iz:.5e}\n")


def run_level(work, vc, log):
    with open(os.path.join(work, "cp_run.spice"), "w") as f:
        f.write("* this run's vctl level (benches/cp_charge.py)\n")
        f.write(f".param vc={vc:.6f}\n")
    logf = os.path.join(work, f"cp_charge_{vc * 1e3:.1f}mV.log")
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", DECK], cwd=work, env=dict(os.environ, SPICE_USERINIT_DIR=work),
                            stdout=lf, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on cp_charge.sp (log {logf})")
    idle, rows, points = parse(open(logf, errors="replace").read(), round(vc, 6))
    if log:
        log(f"cp_charge vc {vc:.4f} V: {points} time points")
    return idle, rows, points


def measure(run, out, window=None, log=None):
    """Both tables into out at the run's corner; window (lo, hi) in V, measured (benches/window.py) when
    not given. Returns (qrows, idle, time points)."""
    check_ports(run)
    if window is None:
        import window as _window
        lo, hi, _ = _window.control_window(run)
    else:
        lo, hi = window
    work = run.path("cp_charge")
    os.makedirs(work, exist_ok=True)
    for src, name in ((run.header, "header.spice"), (run.netlist, "cells.spice")):
        shutil.copyfile(src, os.path.join(work, name))
    shutil.copyfile(os.path.join(run.dir, ".spiceinit"), os.path.join(work, ".spiceinit"))
    qrows, idle, points = [], [], 0
    for vc in levels(lo, hi):
        vc = round(vc, 6)
        i, rows, p = run_level(work, vc, log)
        qrows += table(vc, rows)
        idle.append((vc, i[0], i[1]))
        points += p
    write_tables(out, qrows, idle)
    return qrows, idle, points


def main():
    run = spice.Run("cp_charge", cells=["cp", "lpf", "bias", "gmcell"])
    qrows, idle, points = measure(run, run.dir, log=lambda m: print(f"# {m}", file=sys.stderr, flush=True))
    print(f"# {run.corner} {run.temp:g} C: tables in {run.dir} ({points} time points)")
    print("# vctl_v width_ps q_up_v_fC q_up_z_fC q_dn_v_fC q_dn_z_fC")
    for r in qrows:
        print(f"{r[0]:.4f} {r[1] * 1e12:7.2f} {r[2] * 1e15:8.3f} {r[3] * 1e15:8.3f} {r[4] * 1e15:8.3f} "
              f"{r[5] * 1e15:8.3f}")
    print("# vctl_v i_idle_v_nA i_idle_z_nA")
    for vc, iv, iz in idle:
        print(f"{vc:.4f} {iv * 1e9:9.4f} {iz * 1e9:9.4f}")
    spice.figure("runtime_s", run.runtime(), "%.1f")


if __name__ == "__main__":
    spice.main(main)
