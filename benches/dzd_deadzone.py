#!/usr/bin/env python3
"""The dead-zone detector's windows and flags at the comparison rate (review H9, H14), from the plain deck
benches/dzd_deadzone.sp: one pfd - dzd - cp chain fed as in the loop, one lead step a comparison.

Four chains (narrow or wide window; r leading d, the up side, or d leading r, the dn side), each run three
times, one ngspice at a time: a coarse ladder (COARSE), then ladders at each step of STEPS, each from the
last ladder's last lead that fails to its first lead that sets the flag (narrow) or passes the gate
(wide: the model takes the narrow window's flag minimums in both windows). The wide chains carry step marks
(MARK_STEP, MARK_SPAN; see the deck). A window's edge is the first lead (measured at the
pfd's pins) whose gate (upg, or dng on the dn side) reaches vdd/2, the window within one step below it;
the flag's lead is the first whose flag (aup, adn) is high when the logic samples it; the flag's minimum
passed pulse is the flag's lead less the edge. Each ladder must fail first, then pass at every later lead;
the other side's gate and flag never fire; both flags are low before every comparison; a flag never sets
without a passed pulse; every measure holds a value; each ladder after the first repeats the last one's last
fail.
Anything else fails the step.

By hand: python3 benches/dzd_deadzone.py --corner tt [--dir DIR]; benches/characterise.py calls measure().
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches", "dzd_deadzone.sp")
# the deck's wiring of each block, in its port order (architecture section 3)
PORTS = {"pfd": ["vdd", "vss", "r", "d", "rst", "up", "dn"],
         "dzd": ["vdd", "vss", "up", "dn", "narrow", "clr", "upg", "dng", "aup", "adn"],
         "cp": ["vdd", "vss", "upg", "dng", "ib", "vctl", "z"],
         "bias": ["vdd", "vss", "en", "ib_gm", "ib_cp", "vmid"]}
# chains: name -> (sgn: 1 when r leads, narrow)
CHAINS = {"narrow_up": (1, 1), "narrow_dn": (-1, 1), "wide_up": (1, 0), "wide_dn": (-1, 0)}
# coarse ladders (first lead, step, comparisons): narrow 2..34 ps, wide 140..332 ps
COARSE = {1: (2e-12, 8e-12, 5), 0: (140e-12, 32e-12, 7)}
# the steps of the ladders that follow, the last one the figures' resolution
STEPS = {1: (2e-12, 0.5e-12), 0: (8e-12, 1e-12)}
LEAD_TOL = 3e-12          # measured lead against the set one: the pfd loads its two drivers unequally (1.5 ps at 48 ps)
# step marks of the wide chains: a corner every MARK_STEP from MARK_SPAN[0] after the leading input's edge
# at the source to MARK_SPAN[1] after the lagging one (the RC node's slow crossings lie between)
MARK_STEP = 20e-12
MARK_SPAN = (120e-12, 250e-12)
BAD = re.compile(r"\berror\b|aborted|timestep too small|no such vector|no convergence|not available|"
                 r"failed", re.I)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^dzcmp (\d+)((?: {NUM}){{7}})\s*$")
SETUP = re.compile(rf"^dzsetup lsg ({NUM}) nar ({NUM}) l0 ({NUM}) dl ({NUM}) ncmp ({NUM}) hv ({NUM}) "
                   rf"ib_cp_v ({NUM})\s*$")
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$")
# T_vco/2 + 50 ps <= t_dz <= 1.5 T_vco (architecture section 2, wide window)
F_ENDS = (4.0e9, 5.0e9)


def window_bounds(f):
    return 0.5 / f + 50e-12, 1.5 / f


def check_ports(run):
    import characterise
    for cell, want in PORTS.items():
        got = characterise.ports(run, cell)
        if got != want:
            raise BenchError(f"dzd_deadzone.sp wires {cell} as {want}, the netlist has {got}")


def parse(text, sgn, nar, l0, dl, ncmp):
    """The deck's log: [(lead_s, upg_peak, dng_peak, aup, adn, aup_before, adn_before)], one a comparison,
    with ib_cp and the run's time points. Any error line, a missing, garbled or extra line, a setup line
    that does not match the run, a failed measure (-1) or a lead off its set value fails."""
    bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
    if bad:
        raise BenchError("dzd_deadzone: " + "; ".join(bad[:3]))
    setup, rows, points, done = None, {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("dzsetup"):
            m = SETUP.match(line)
            if not m or setup is not None:
                raise BenchError(f"dzd_deadzone: setup line {line!r}")
            setup = [float(x) for x in m.groups()]
        elif line.startswith("dzcmp"):
            m = ROW.match(line)
            if not m:
                raise BenchError(f"dzd_deadzone: garbled line {line!r}")
            k = int(m.group(1))
            if k in rows:
                raise BenchError(f"dzd_deadzone: comparison {k} twice")
            rows[k] = [float(x) for x in m.group(2).split()]
        elif line == "dzdone":
            done = True
        elif POINTS.match(line):
            points = int(POINTS.match(line).group(1))
    if setup is None or not done:
        raise BenchError("dzd_deadzone: no setup line or no end line (the deck did not finish)")
    want = [sgn, nar, l0, dl, ncmp]
    if any(abs(a - b) > 1e-6 * max(1e-12, abs(b)) for a, b in zip(setup[:5], want)):
        raise BenchError(f"dzd_deadzone: the deck ran {setup[:5]}, the step set {want}")
    if sorted(rows) != list(range(1, ncmp + 1)):
        raise BenchError(f"dzd_deadzone: comparisons {sorted(rows)[:3]}... ({len(rows)}), expected 1..{ncmp}")
    out = []
    for k in range(1, ncmp + 1):
        lead, *v = rows[k]
        if any(x == -1 for x in v):
            raise BenchError(f"dzd_deadzone: a measure failed at comparison {k}: {rows[k]}")
        lead *= 1e-12
        set_lead = sgn * (l0 + (k - 1) * dl)
        if abs(lead - set_lead) > LEAD_TOL:
            raise BenchError(f"dzd_deadzone: comparison {k}: lead {lead * 1e12:.3f} ps, set {set_lead * 1e12:.3f} ps")
        out.append(tuple([lead] + v))
    if points is None:
        raise BenchError("dzd_deadzone: no time-point count")
    return out, setup[6], points


def first_pass(name, passed):
    """Index of the first True of a ladder that starts False and stays True after its first True."""
    if not passed or passed[0]:
        raise BenchError(f"dzd_deadzone {name}: the shortest lead passes or there is none ({passed})")
    if True not in passed:
        raise BenchError(f"dzd_deadzone {name}: no lead passes ({len(passed)} leads)")
    k = passed.index(True)
    if not all(passed[k:]):
        raise BenchError(f"dzd_deadzone {name}: a longer lead fails after a shorter one passed ({passed})")
    return k


def edges(name, rows, sgn, hv, flag=True):
    """(window index, flag index) of one ladder's rows; checks the flags and the other side. With flag
    False the flag need not set (the wide chains' ladders end at the window's first pass) and its index is
    None; a flag that sets still must not set before the gate passes."""
    g, o, f, fo, f0, fo0 = (1, 2, 3, 4, 5, 6) if sgn > 0 else (2, 1, 4, 3, 6, 5)
    for r in rows:
        if r[o] > hv or r[fo] > hv:
            raise BenchError(f"dzd_deadzone {name}: the other side fires at lead {r[0] * 1e12:.2f} ps ({r})")
        if r[f0] > hv or r[fo0] > hv:
            raise BenchError(f"dzd_deadzone {name}: a flag is high before the comparison at lead "
                             f"{r[0] * 1e12:.2f} ps ({r})")
    kw = first_pass(f"{name} window", [r[g] > hv for r in rows])
    if not flag:
        early = [r for r in rows[:kw] if r[f] > hv]
        if early:
            raise BenchError(f"dzd_deadzone {name}: the flag sets at lead {early[0][0] * 1e12:.2f} ps, before the "
                             f"gate passes at {rows[kw][0] * 1e12:.2f} ps")
        return kw, None
    kf = first_pass(f"{name} flag", [r[f] > hv for r in rows])
    if kf < kw:
        raise BenchError(f"dzd_deadzone {name}: the flag sets at lead {rows[kf][0] * 1e12:.2f} ps, before the "
                         f"gate passes at {rows[kw][0] * 1e12:.2f} ps")
    return kw, kf


def fine_ladder(coarse_rows, kw, kf, l0, dl, step):
    """(first lead, comparisons) of the next ladder: from the last ladder's last failing lead to its first
    lead that sets the flag (kf), or passes the gate where kf is None, in step."""
    if kf is None:
        kf = kw
    a = l0 + (kw - 1) * dl
    b = l0 + kf * dl
    return a, int(round((b - a) / step)) + 1


def deck_times():
    """(t0, tcmp, tedge) of the deck: its first r edge at the source, its comparison period and the sources'
    ramps (seconds)."""
    with open(DECK) as f:
        text = f.read()
    out = []
    for name in ("t0", "tcmp", "tedge"):
        m = re.search(rf"^\.param {name}=({NUM})([np])\b", text, re.M)
        if not m:
            raise BenchError(f"dzd_deadzone.sp: no .param {name}=...n or ...p")
        out.append(float(m.group(1)) * (1e-9 if m.group(2) == "n" else 1e-12))
    return tuple(out)


def d_source(sgn, l0, dl, ncmp, t0, tcmp, tedge, vdd):
    """Vd's line: d rises lsg (l0 + k dl) after r's k-th rise and falls with r, half a comparison after r's
    rise (apart, the falls cost the deck a second cluster of steps a comparison; they do nothing in the
    pfd)."""
    pts = ["0 0"]
    for k in range(ncmp):
        tr = t0 + k * tcmp
        td = tr + sgn * (l0 + k * dl)
        tf = tr + tcmp / 2
        if not 0 < td < tf - tedge:
            raise BenchError(f"dzd_deadzone: d's rise {td * 1e9:.4f} ns does not fit before its fall")
        pts += [f"{td:.6e} 0", f"{td + tedge:.6e} {vdd:g}", f"{tf:.6e} {vdd:g}", f"{tf + tedge:.6e} 0"]
    lines = ["Vd ds 0 PWL(0 0"]
    for i in range(1, len(pts), 4):
        lines.append("+ " + " ".join(pts[i:i + 4]))
    return "\n".join(lines) + ")\n"


def step_marks(sgn, nar, l0, dl, ncmp, t0, tcmp):
    """Corner times (seconds) of the step-mark source: none in the narrow chains; in the wide chains every
    MARK_STEP from MARK_SPAN[0] after the leading edge to MARK_SPAN[1] after the lagging one, for each of
    the ncmp comparisons."""
    if nar:
        return []
    out = []
    for k in range(ncmp):
        lead = l0 + k * dl
        tr = t0 + k * tcmp
        first = tr if sgn > 0 else tr - lead
        n = int((lead + MARK_SPAN[1] - MARK_SPAN[0]) / MARK_STEP + 1e-6) + 1
        out += [first + MARK_SPAN[0] + i * MARK_STEP for i in range(n)]
    return out


def mark_source(times):
    """Vmark's line: a PWL toggling 0/1 V at each time, or a plain 0 V source when there is none."""
    if not times:
        return "Vmark mark 0 0\n"
    pairs = [f"{t:.6e} {i % 2}" for i, t in enumerate(times)]
    lines = ["Vmark mark 0 PWL(0 0"]
    for i in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[i:i + 8]))
    return "\n".join(lines) + ")\n"


def nodeset(names, values):
    """dzd_nodeset.spice's text: a .nodeset of every circuit node of the operating point (the devices' inner
    nodes, named n.INST#NODE, left out)."""
    return spice.nodeset_text(names, values, "dzd_deadzone", "the deck's own operating point (benches/dzd_deadzone.py)")


def op_point(run, work, nar):
    """The deck's operating point at nar (opmode = 1, no .nodeset), solved as the ladders' transients solve
    it: dzd_nodeset.spice's text. The sources are at 0 V at t = 0 whatever the ladder, so every ladder of
    the window shares it."""
    t0, tcmp, tedge = deck_times()
    with open(os.path.join(work, "dzd_nodeset.spice"), "w") as f:
        f.write("* none: this run solves the operating point\n")
    with open(os.path.join(work, "dzd_run.spice"), "w") as f:
        f.write("* the operating point's run (benches/dzd_deadzone.py)\n")
        f.write(f".param lsg=1 nar={nar} l0=1e-11 dl=1e-12 ncmp=1 opmode=1\n")
        f.write(mark_source([]))
    with open(os.path.join(work, "dzd_d.spice"), "w") as f:
        f.write(d_source(1, 1e-11, 1e-12, 1, t0, tcmp, tedge, run.vdd))
    raw = os.path.join(work, "dzd_op.raw")
    spice.op_run(DECK, work, raw, os.path.join(work, f"dzd_op_{'n' if nar else 'w'}.log"), BAD, "dzop",
                 "dzd_deadzone")
    return nodeset(*spice.first_point(run, raw, "dzd_deadzone"))


def run_chain(run, work, sgn, nar, l0, dl, ncmp, log, ns):
    """One ladder: rows, time points. ns: dzd_nodeset.spice's text (the operating point at nar)."""
    t0, tcmp, tedge = deck_times()
    with open(os.path.join(work, "dzd_nodeset.spice"), "w") as f:
        f.write(ns)
    with open(os.path.join(work, "dzd_run.spice"), "w") as f:
        f.write("* this run's ladder and step marks (benches/dzd_deadzone.py)\n")
        f.write(f".param lsg={sgn} nar={nar} l0={l0:.6e} dl={dl:.6e} ncmp={ncmp} opmode=0\n")
        f.write(mark_source(step_marks(sgn, nar, l0, dl, ncmp, t0, tcmp)))
    with open(os.path.join(work, "dzd_d.spice"), "w") as f:
        f.write(d_source(sgn, l0, dl, ncmp, t0, tcmp, tedge, run.vdd))
    tag = f"dzd_{'n' if nar else 'w'}{'u' if sgn > 0 else 'd'}_{l0 * 1e12:.1f}_{dl * 1e12:g}"
    logf = os.path.join(work, tag + ".log")
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", DECK], cwd=work, env=dict(os.environ, SPICE_USERINIT_DIR=work),
                            stdout=lf, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on dzd_deadzone.sp (log {logf})")
    rows, ib_cp, points = parse(open(logf, errors="replace").read(), sgn, nar, l0, dl, ncmp)
    if log:
        log(f"dzd_deadzone {tag}: {ncmp} comparisons, {points} time points, ib_cp {ib_cp:.4f} V")
    return rows, points


def measure(run, log=None, chains=tuple(CHAINS)):
    """Every dead-zone figure of the corner (seconds): dz_narrow_s, dz_narrow_dn_s, dz_wide_s, dz_wide_dn_s
    (each side's window), dz_flag_lead_{up,dn}_s and dz_flag_min_{up,dn}_s (narrow window); dz_points, the
    time points. The model takes the flags' minimums of the narrow window in both windows, so the wide
    chains' ladders end at the window's edge and give no flag figure. chains: those of CHAINS to run (bench
    agree's locked loop takes the wide window alone, the up side's)."""
    check_ports(run)
    work = run.path("dzd_deadzone")
    os.makedirs(work, exist_ok=True)
    for src, name in ((run.header, "header.spice"), (run.netlist, "cells.spice")):
        shutil.copyfile(src, os.path.join(work, name))
    shutil.copyfile(os.path.join(run.dir, ".spiceinit"), os.path.join(work, ".spiceinit"))
    hv = run.vdd / 2
    out, points = {}, 0
    ops = {nar: op_point(run, work, nar) for nar in sorted({CHAINS[c][1] for c in chains})}
    for name in chains:
        sgn, nar = CHAINS[name]
        l0, dl, n = COARSE[nar]
        rows, p = run_chain(run, work, sgn, nar, l0, dl, n, log, ops[nar])
        points += p
        kw, kf = edges(name + " coarse", rows, sgn, hv, flag=bool(nar))
        for step in STEPS[nar]:
            a, n = fine_ladder(rows, kw, kf, l0, dl, step)
            rows, p = run_chain(run, work, sgn, nar, a, step, n, log, ops[nar])
            points += p
            kw, kf = edges(f"{name} {step * 1e12:g} ps", rows, sgn, hv, flag=bool(nar))
            if kw == 0:
                raise BenchError(f"dzd_deadzone {name}: the last ladder's last failing lead passes in the "
                                 f"{step * 1e12:g} ps one")
            l0, dl = a, step
        w = abs(rows[kw][0])
        side = "up" if sgn > 0 else "dn"
        if nar:
            fl = abs(rows[kf][0])
            out["dz_narrow_s" if sgn > 0 else "dz_narrow_dn_s"] = w
            out[f"dz_flag_lead_{side}_s"] = fl
            out[f"dz_flag_min_{side}_s"] = fl - w
        else:
            out["dz_wide_s" if sgn > 0 else "dz_wide_dn_s"] = w
    out["dz_points"] = points
    return out


def report(dz):
    """Lines for the log: each window against its aims, and the flags' minimum passed pulses."""
    lines = ["narrow window up / dn {:.1f} / {:.1f} ps (aim <= 25 ps)".format(
        dz["dz_narrow_s"] * 1e12, dz["dz_narrow_dn_s"] * 1e12)]
    for f in F_ENDS:
        lo, hi = window_bounds(f)
        lines.append("wide window up / dn {:.1f} / {:.1f} ps against {:.0f}..{:.0f} ps at {:.1f} GHz "
                     "(T_vco/2 + 50 ps .. 1.5 T_vco): {}".format(
                         dz["dz_wide_s"] * 1e12, dz["dz_wide_dn_s"] * 1e12, lo * 1e12, hi * 1e12, f / 1e9,
                         "inside" if all(lo <= dz[k] <= hi for k in ("dz_wide_s", "dz_wide_dn_s")) else "OUTSIDE"))
    lines.append("shortest passed pulse setting aup / adn {:.1f} / {:.1f} ps (narrow) (aim about 2 ps or more)".format(
        *(dz[k] * 1e12 for k in ("dz_flag_min_up_s", "dz_flag_min_dn_s"))))
    return lines


def bench():
    run = spice.Run("dzd_deadzone", cells=["pfd", "dzd", "cp", "bias"])
    dz = measure(run, log=lambda m: print(f"# {m}", file=sys.stderr, flush=True))
    for line in report(dz):
        print(f"# {line}", flush=True)
    for k, v in dz.items():
        if k == "dz_points":
            spice.figure(k, v, "%d")
        else:
            spice.figure(k[:-2] + "_ps", v * 1e12, "%.2f")
    for f in F_ENDS:
        lo, hi = window_bounds(f)
        spice.figure(f"dz_wide_margin_lo_{f / 1e9:.0f}ghz_ps", (min(dz["dz_wide_s"], dz["dz_wide_dn_s"]) - lo) * 1e12,
                     "%.2f")
        spice.figure(f"dz_wide_margin_hi_{f / 1e9:.0f}ghz_ps", (hi - max(dz["dz_wide_s"], dz["dz_wide_dn_s"])) * 1e12,
                     "%.2f")
    spice.figure("runtime_s", run.runtime(), "%.1f")


if __name__ == "__main__":
    spice.main(bench)
