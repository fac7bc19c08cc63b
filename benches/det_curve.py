#!/usr/bin/env python3
"""Runs of the plain deck benches/det_curve.sp: the detector's charge per cycle at chosen ring phases and
pulse codes, with the ring running (live = 1) or replayed from its fitted tap waveforms (live = 0).

The step writes det_run.spice (the run's parameters, the reference source's rises and the code sources),
runs ngspice once and reads every line of its log strictly: an error line, a setup line that does not
match the run, a missing, garbled or repeated cycle line, a failed measure, a code bit or reference edge off
its set value, or a ring period off the expected one fails the run. Each cycle gives the ring's phase at
ref's rising edge (from the rising zero crossing of p1 - n1 before it), the pulse's edges and the charge.
characterise.detector_table calls fit_taps, replay_params, place and run_points.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches", "det_curve.sp")
TAPLOAD = os.path.join(spice.ROOT, "benches", "tapload.sp")
NH = 11                  # harmonics of the replay (the deck's Bp1, Bn1)
CYCLE = 0.8e-9           # one point's cycle and its charge window, as the whole-detector decks before
EDGE = 20e-12            # the bench source's ramps
T0_REPLAY = 0.6e-9       # first replayed rise: set after rdiv2's reset (0.32 ns), kept without it
REF_TOL = 3e-12          # ref's edge at the pin against its set time (source + driver delay)
PERIOD_TOL = 0.02        # the ring period read around each edge against the expected one
# the deck's wiring of each block, in its port order (architecture section 3)
PORTS = {"sampler": ["vdd", "vss", "ref", "p", "n", "sp", "sn"],
         "pulser": ["vdd", "vss", "ref", "en", "pw0", "pw1", "pw2", "pul"],
         "gmcell": ["vdd", "vss", "sp", "sn", "pul", "ib", "vctl"],
         "lpf": ["vctl", "vss", "vmid", "hold", "z"],
         "rdiv2": ["vdd", "vss", "ck", "rst", "q"],
         "bias": ["vdd", "vss", "en", "ib_gm", "ib_cp", "vmid"],
         "ring": ["vdd", "vss", "vctl", "b0", "b1", "b2", "b3", "p1", "n1", "p2", "n2", "p3", "n3"]}
BAD = re.compile(r"\berror\b|aborted|timestep too small|no such vector|no convergence|not available|"
                 r"failed|source stepping", re.I)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^detcyc (\d+)((?: {NUM}){{9}})\s*$")
SETUP = re.compile(rf"^detsetup live ({NUM}) vctl ({NUM}) ncyc ({NUM}) cycle ({NUM}) tvco ({NUM}) "
                   rf"tstop ({NUM})\s*$")
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)\s*$")


def check_ports(run):
    import characterise
    for cell, want in PORTS.items():
        got = characterise.ports(run, cell)
        if got != want:
            raise BenchError(f"det_curve.sp wires {cell} as {want}, the netlist has {got}")


# ------------------------------------------------------------------------------------------- replay
def fit_taps(t, y, f, nh=NH):
    """Least-squares Fourier series of y(t) at f: (dc, a[1..nh], b[1..nh], rms residual), with
    y ~ dc + sum a_k cos(2 pi k f t) + b_k sin(2 pi k f t)."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if len(t) != len(y) or len(t) < 4 * nh + 2:
        raise BenchError(f"tap fit: {len(t)} samples for {nh} harmonics")
    if (t[-1] - t[0]) * f < 3:
        raise BenchError(f"tap fit: the record spans {(t[-1] - t[0]) * f:.2f} periods, fewer than 3")
    w = 2 * math.pi * f
    cols = [np.ones_like(t)]
    for k in range(1, nh + 1):
        cols += [np.cos(k * w * t), np.sin(k * w * t)]
    m = np.column_stack(cols)
    c, *_ = np.linalg.lstsq(m, y, rcond=None)
    rms = float(np.sqrt(np.mean((m @ c - y) ** 2)))
    return float(c[0]), c[1::2].copy(), c[2::2].copy(), rms


def series(fit, f, t):
    dc, a, b, _ = fit
    t = np.asarray(t, float)
    w = 2 * math.pi * f
    return dc + sum(a[k - 1] * np.cos(k * w * t) + b[k - 1] * np.sin(k * w * t) for k in range(1, len(a) + 1))


def rising_zero(fp, fn, f):
    """The one rising zero crossing of p1 - n1 in [0, 1/f) of the replayed taps; fails unless there is
    exactly one rising and one falling crossing a period."""
    T = 1.0 / f
    t = np.linspace(0.0, T, 4001)
    d = series(fp, f, t) - series(fn, f, t)
    s = np.sign(d)
    up = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    dn = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    if len(up) != 1 or len(dn) != 1:
        raise BenchError(f"replay: p1 - n1 crosses zero {len(up)} times rising, {len(dn)} falling in a period")
    lo, hi = t[up[0]], t[up[0] + 1]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if series(fp, f, mid) - series(fn, f, mid) < 0:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def replay_params(fp, fn, f):
    """The deck's replay parameters: wr, pdc, pa1.., pb1.., ndc, na.., nb.."""
    p = {"wr": 2 * math.pi * f, "pdc": fp[0], "ndc": fn[0]}
    for name, fit in (("p", fp), ("n", fn)):
        if len(fit[1]) != NH:
            raise BenchError(f"replay: {len(fit[1])} harmonics, the deck takes {NH}")
        for k in range(NH):
            p[f"{name}a{k + 1}"] = fit[1][k]
            p[f"{name}b{k + 1}"] = fit[2][k]
    return p


# ---------------------------------------------------------------------------------------- placement
def place(a, T, theta0, drv, phases, t0, cycle=CYCLE):
    """Source rises that put ref's edge at the pin at theta0 + phase after a rising crossing of the ring
    (crossings at a + k T), in the given order, each at least one cycle after the last: cycles at
    ceil(cycle / T) periods plus the phase step, so a falling phase needs a spare period."""
    m = math.ceil(cycle / T - 1e-9)
    k = math.ceil((t0 - a) / T)
    rises, last = [], None
    for ph in phases:
        t = a + k * T + (theta0 + ph) / (2 * math.pi) * T - drv - EDGE / 2
        while last is not None and t - last < cycle - 1e-15:
            k += 1
            t += T
        while t < t0:
            k += 1
            t += T
        rises.append(t)
        last = t
        k += m
    return rises


def codes_pwl(name, bit, rises, codes, vdd_expr="{vdd}", cycle=CYCLE):
    """PWL of one code bit: each cycle's level from t = 0 or from the middle of the low half before it."""
    lv = [vdd_expr if (c >> bit) & 1 else "0" for c in codes]
    pts = [f"0 {lv[0]}"]
    for k in range(1, len(rises)):
        s = 0.5 * (rises[k - 1] + cycle / 2 + EDGE + rises[k])
        pts += [f"{s:.15e} {lv[k - 1]}", f"{s + EDGE:.15e} {lv[k]}"]
    return f"V{name} {name} 0 PWL({' '.join(pts)})\n"


def ref_pwl(rises, cycle=CYCLE):
    pts = ["0 0"]
    for r in rises:
        f = r + cycle / 2
        pts += [f"{r:.15e} 0", f"{r + EDGE:.15e} {{vdd}}", f"{f:.15e} {{vdd}}", f"{f + EDGE:.15e} 0"]
    return "Vrs rs 0 PWL(" + " ".join(pts) + ")\n"


def run_text(params, rises, codes):
    """det_run.spice: the run's parameters and its sources (ref high for half of params["cycle"])."""
    out = ["* this run's points (benches/det_curve.py)\n"]
    for k, v in params.items():
        out.append(f".param {k}={v:.12g}\n" if not isinstance(v, int) else f".param {k}={v}\n")
    out.append(ref_pwl(rises, params["cycle"]))
    for i in range(3):
        out.append(codes_pwl(f"pw{i}", i, rises, codes, cycle=params["cycle"]))
    return "".join(out)


# ------------------------------------------------------------------------------------------ parsing
def parse(text, ring, vctl, ncyc, cycle, tvco):
    """The log's cycle rows {k: [tr, c0, c1, pr, pf, q, b0, b1, b2]} and its time points. Any error line,
    a setup line off the run, a missing, garbled or repeated row, a failed measure or no end line fails."""
    bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
    if bad:
        raise BenchError("det_curve: " + "; ".join(bad[:3]))
    setup, rows, points, done = None, {}, None, False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("detsetup"):
            m = SETUP.match(line)
            if not m or setup is not None:
                raise BenchError(f"det_curve: setup line {line!r}")
            setup = [float(x) for x in m.groups()]
        elif line.startswith("detcyc"):
            m = ROW.match(line)
            if not m:
                raise BenchError(f"det_curve: garbled line {line!r}")
            k = int(m.group(1))
            if k in rows:
                raise BenchError(f"det_curve: cycle {k} twice")
            rows[k] = [float(x) for x in m.group(2).split()]
        elif line == "detdone":
            done = True
        elif POINTS.match(line):
            points = int(POINTS.match(line).group(1))
    if setup is None or not done:
        raise BenchError("det_curve: no setup line or no end line (the deck did not finish)")
    want = [ring, vctl, ncyc, cycle, tvco]
    if any(abs(a - b) > 1e-5 * max(1e-12, abs(b)) for a, b in zip(setup[:5], want)):
        raise BenchError(f"det_curve: the deck ran {setup[:5]}, the step set {want}")
    if sorted(rows) != list(range(1, ncyc + 1)):
        raise BenchError(f"det_curve: cycles {sorted(rows)[:3]}... ({len(rows)}), expected 1..{ncyc}")
    for k, r in rows.items():
        if r[5] == 999 or any(x == -1 for i, x in enumerate(r) if i != 5):
            raise BenchError(f"det_curve: a measure failed in cycle {k}: {r}")
    if points is None:
        raise BenchError("det_curve: no time-point count")
    return rows, points


def cycles(rows, rises, codes, drv, tvco, vdd, cycle=CYCLE):
    """Per cycle (phase, charge, pulse start after ref, pulse width, ref's edge), checked against the set run: the
    code bits at ref's edge, ref's edge within REF_TOL of its set time, c0 <= tr < c1 with c1 - c0 within
    PERIOD_TOL of tvco, and a pulse that starts after ref's edge and ends within half a cycle."""
    if not len(rows) == len(rises) == len(codes):
        raise BenchError(f"det_curve: {len(rows)} cycles read, {len(rises)} rises and {len(codes)} codes set")
    out = []
    for k in range(1, len(rises) + 1):
        tr, c0, c1, pr, pf, q, *b = rows[k]
        code = codes[k - 1]
        got = sum(1 << i for i in range(3) if b[i] > vdd / 2)
        if any(min(b[i], vdd - b[i]) > 0.05 * vdd for i in range(3)):
            raise BenchError(f"det_curve: cycle {k}: a code bit sits between the rails ({b})")
        if got != code:
            raise BenchError(f"det_curve: cycle {k} ran code {got}, set {code}")
        want = rises[k - 1] + EDGE / 2 + drv
        if abs(tr - want) > REF_TOL:
            raise BenchError(f"det_curve: cycle {k}: ref at {tr:.6e} s, set {want:.6e} s")
        if not (c0 <= tr < c1) or abs((c1 - c0) / tvco - 1) > PERIOD_TOL:
            raise BenchError(f"det_curve: cycle {k}: ring crossings {c0:.6e}, {c1:.6e} s around ref at "
                             f"{tr:.6e} s (period {tvco:.4e} s)")
        if not (tr < pr < pf < tr + cycle / 2):
            raise BenchError(f"det_curve: cycle {k}: pulse {pr:.6e}..{pf:.6e} s after ref at {tr:.6e} s")
        out.append((2 * math.pi * (tr - c0) / (c1 - c0), q, pr - tr, pf - pr, tr))
    return out


def run_points(run, work, tag, params, rises, codes, drv, tvco, log=None):
    """One run of det_curve.sp; returns ([(phase, q, pulse start, width, ref edge)], time points, ngspice CPU s)."""
    import resource
    with open(os.path.join(work, "det_run.spice"), "w") as f:
        f.write(run_text(params, rises, codes))
    logf = os.path.join(work, tag + ".log")
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", DECK], cwd=work, env=dict(os.environ, SPICE_USERINIT_DIR=work),
                            stdout=lf, stderr=subprocess.STDOUT).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    shutil.copyfile(os.path.join(work, "det_run.spice"), os.path.join(work, tag + "_run.spice"))
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on det_curve.sp (log {logf})")
    rows, points = parse(open(logf, errors="replace").read(), params["live"], params["vctl"], len(rises),
                         params["cycle"], tvco)
    out = cycles(rows, rises, codes, drv, tvco, run.vdd, params["cycle"])
    if log:
        log(f"det_curve {tag}: {len(rises)} cycles, {points} time points, {cpu:.1f} s")
    return out, points, cpu


def workdir(run):
    """RUN/det_curve with the corner's header and cells, rdiv2's clock input chain, tapload.sp and .spiceinit."""
    check_ports(run)
    work = run.path("det_curve")
    os.makedirs(work, exist_ok=True)
    import characterise
    for src, name in ((run.header, "header.spice"), (run.netlist, "cells.spice"), (TAPLOAD, "tapload.sp"),
                      (os.path.join(run.dir, ".spiceinit"), ".spiceinit")):
        shutil.copyfile(src, os.path.join(work, name))
    with open(os.path.join(work, "r2ck.spice"), "w") as f:
        f.write(characterise.r2_ck_subckt(run))
    return work


def base_params(ring, vctl, band, ncyc, tstop, tmax, tvco, replay=None, cycle=CYCLE):
    p = {"live": ring, "vctl": vctl, "ncyc": ncyc, "cycle": cycle, "tstop": tstop, "tmax": tmax, "tvco": tvco}
    p.update({f"bb{i}": (band >> i) & 1 for i in range(4)})
    if replay is None:
        replay = {"wr": 1.0, "pdc": 0.0, "ndc": 0.0}
        replay.update({f"{s}{ab}{k}": 0.0 for s in "pn" for ab in "ab" for k in range(1, NH + 1)})
    p.update(replay)
    return p
