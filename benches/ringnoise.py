#!/usr/bin/env python3
"""The noise tables of one corner (architecture section 7, jitter): the ring's impulse sensitivity function
and its devices' noise at bias points through the cycle, and the detector's noise sources.

Runs the plain decks benches/ring_snap.sp, ring_isf.sp, ring_noise.sp and det_noise.sp, one ngspice at a
time, in RUN/ringnoise, with the ring at the detector's band and vctl (blocks.csv det_band, det_vctl_v) and
the gm cell at the held common mode det_held_cm_v. It writes into the tables folder:

  isf.csv         node,x_rad,q_c,dphi_rad     each kick's phase (0 at the rising crossing of p1 - n1), its
                                              charge (signed: the kicks alternate) and the phase step it left
                                              (positive = earlier)
  ringnoise.csv   node,x_rad,device,white_a2hz,flicker_a2
                                              each device's noise current into each held node at each bias
                                              point: white (A^2/Hz) and 1/f (A^2, the PSD is flicker_a2 / f)
  detnoise.csv    f_hz,s_a2hz                 the gm cell's output noise current, pulse on
  noiseop.csv     name,value                  the operating point and what the decks measured

model/blumodel reads them (model/noise.h). Any failed deck, missing vector, unsettled ring or kick that is
not linear fails the step.

By hand, on a tables folder made at the same corner: python3 benches/ringnoise.py --corner tt --tables DIR
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

BENCHES = os.path.dirname(os.path.abspath(__file__))
NK = 24              # kicks through one cycle
# Periods between kicks; the phase is read from half a period after each kick to the next. At three periods
# (read from 1.5) the crossing between 0.5 and 1.5 periods after a kick already sat within 0.9 % of the
# largest step of the later ones (tt).
NCYC = 2
READ = 0.5
X2_STRIDE = 3        # the linearity run (p1 at 2 qk): every third phase of the others, NK / 3 kicks
QK = 1e-15           # kick charge, C: a few % of the tap's q_max
NBIAS = 24           # .noise bias points through one cycle
SNAP_TOL = 1e-4      # the snapshot's last two 4 ns windows: mean periods within this
SNAP_WIN = 4e-9      # each of those windows
# The snapshot's lengths in ns, each tried while the last is unsettled. At ss 0 C 0.735 V the ring still
# settled from rest in the 4-8 ns window (off band plates and tail, about 1 ns): 12 ns read 1.35e-4, 16 ns
# 3.7e-5. At the 4 ps step a settled ring's 1 ns means still wander by about 1e-4 (2e-6 at 2 ps).
SNAP_NS = (12, 16, 20, 24)
LIN_TOL = 0.1        # 2 qk against qk: phase steps within this share of the largest step
SETTLE_TOL = 0.1     # the two crossings read after a kick agree within this share of the largest step
F_SPOT = 1e6         # ring_noise.sp's .noise frequency
# (name, raw file, charge in qk, phase stride)
ISF_RUNS = [("p1", "isf_p1.raw", 1, 1), ("p1x2", "isf_p1x2.raw", 2, X2_STRIDE), ("n1", "isf_n1.raw", 1, 1),
            ("vt", "isf_vt.raw", 1, 1)]
BIAS_NODES = ["p1", "n1", "p2", "n2", "p3", "n3", "xring.vt", "y_p1", "y_n1", "y_p2", "y_n2", "y_p3", "y_n3"]


def note(msg):
    print(f"# ringnoise: {msg}", file=sys.stderr, flush=True)


def read_blocks(tables):
    out = {}
    with open(os.path.join(tables, "blocks.csv")) as f:
        next(f)
        for line in f:
            k, v = line.strip().split(",", 1)
            out[k] = v
    for k in ("det_band", "det_vctl_v", "det_held_cm_v", "det_f_hz"):
        if k not in out:
            raise BenchError(f"blocks.csv has no {k}")
    return out


def deck(run, work, name, raw=None):
    """ngspice -b benches/NAME.sp in work; its standard output (the log), with its messages (NAME.err) checked
    as spice.Run.ngspice checks them. The two are kept apart: a message written into a printed line garbles
    the value."""
    log, err = os.path.join(work, name + ".log"), os.path.join(work, name + ".err")
    args = ["ngspice", "-b", os.path.join(BENCHES, name + ".sp")] + (["-r", raw] if raw else [])
    with open(log, "w") as lf, open(err, "w") as ef:
        rc = subprocess.run(args, cwd=work, env=dict(os.environ, SPICE_USERINIT_DIR=run.dir),
                            stdout=lf, stderr=ef).returncode
    text = open(log, errors="replace").read()
    bad = [l for l in (text + open(err, errors="replace").read()).splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|no such vector|no convergence|"
                        r"not available|simulation\(s\) aborted", l, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed on {name} (exit {rc}): " + "; ".join(bad[:3]) + f" (log {log})")
    return text


def table(run, raw, vecs):
    rows = run.blumeas("table", raw, *vecs)[1]
    a = np.array([[float(x) for x in r.split()] for r in rows])
    if a.ndim != 2 or a.shape[1] != len(vecs) + 1 or len(a) < 10:
        raise BenchError(f"{raw}: vectors {vecs} missing")
    return a


def kick_times(tper, stride=1):
    """The kicks' start times of a run that kicks at every stride-th phase (NK / stride kicks)."""
    return 2.5 * tper + (NCYC * tper + stride * tper / NK) * np.arange(NK // stride)


def write_kick(work, tper):
    """ring_kick.spice: the linearity run's kick source Ikx2 (a PWL of 2 ps pulses of alternating sign into
    p1, kx2 x ik, ring_isf.sp's pulse shape) and its stop time tstop2. Its times come from tper as
    ring_op.spice gives it, to the last digit: its first kick falls where the other runs' first kick does,
    and two corners a rounding apart each restart the step from a femtosecond."""
    tper = float(f"{tper:.6e}")
    tk = kick_times(tper, X2_STRIDE)
    pts = ["0 0"]
    for k, t in enumerate(tk):
        a = "{kx2*ik}" if k % 2 == 0 else "{-kx2*ik}"
        pts += [f"{t:.12e} 0", f"{t + 1e-12:.12e} {a}", f"{t + 3e-12:.12e} {a}", f"{t + 4e-12:.12e} 0"]
    with open(os.path.join(work, "ring_kick.spice"), "w") as f:
        f.write("* the linearity run's kicks and stop (benches/ringnoise.py)\n")
        f.write(f".param tstop2={tk[-1] + NCYC * tper + X2_STRIDE * tper / NK:.12e}\n")
        f.write("Ikx2 0 p1 PWL(" + "\n+ ".join(" ".join(pts[i:i + 4]) for i in range(0, len(pts), 4)) + ")\n")


def write_op(work, bits, vctl, cm, tper):
    with open(os.path.join(work, "ring_op.spice"), "w") as f:
        f.write("* the loop's operating point of the ring and the detector (benches/ringnoise.py)\n")
        f.write(".param " + " ".join(f"bb{i}={(bits >> i) & 1}" for i in range(4)) + "\n")
        f.write(f".param vctl={vctl:.6f} cm={cm:.6f}\n")
        f.write(f".param tper={tper:.6e} nk={NK} ncyc={NCYC} qk={QK:.3e}\n")


def snap_periods(e, t_ns):
    """The mean periods of the last two SNAP_WIN windows of a snapshot t_ns long, from its rising crossings."""
    e, w = np.asarray(e), round(SNAP_WIN * 1e9)
    per = []
    for a_ns in (t_ns - 2 * w, t_ns - w):
        a = a_ns * 1e-9                   # whole ns: the 12 ns run's windows start at 4e-9 and 8e-9 exactly
        d = np.diff(e[(e >= a) & (e <= a + SNAP_WIN)])
        if len(d) < 2:
            raise BenchError(f"ring_snap: {len(d) + 1} rising crossings in {a_ns}-{a_ns + w} ns")
        per.append(float(np.mean(d)))
    return per


def snapshot(run, work):
    """ring_snap.sp, SNAP_NS[0] long, then each longer length in turn while the last two windows' mean periods
    differ by more than SNAP_TOL (fails after the last); the .ic of every ring net at its last point, and the
    settled period."""
    raw = os.path.join(work, "snap.raw")
    for t_ns in SNAP_NS:
        with open(os.path.join(work, "ring_len.spice"), "w") as f:
            f.write(f"* the snapshot's run (benches/ringnoise.py)\n.tran 4p {t_ns}n 0 4p\n")
        deck(run, work, "ring_snap", raw)
        per = snap_periods(run.edges(raw, "d", 0.0, "rise"), t_ns)
        if abs(per[1] / per[0] - 1) <= SNAP_TOL:
            break
        msg = f"period {per[0] * 1e12:.3f} then {per[1] * 1e12:.3f} ps at {t_ns} ns, not settled"
        if t_ns == SNAP_NS[-1]:
            raise BenchError(f"ring_snap: {msg}")
        note(f"snapshot: {msg}; run again longer")
    vecs = [v for v in " ".join(run.blumeas("vectors", raw)[1]).split()
            if v.startswith("v(") and not v.startswith("v(n.")
            and v[2:-1] not in ("vdd", "vctl", "b0", "b1", "b2", "b3", "d")]
    last = table(run, raw, vecs)[-1]
    items = [f"{v}={x:.9e}" for v, x in zip(vecs, last[1:])]
    with open(os.path.join(work, "ring_ic.spice"), "w") as f:
        f.write("* the settled ring at the last point of ring_snap.sp (benches/ringnoise.py)\n.ic ")
        f.write("\n+ ".join(" ".join(items[i:i + 4]) for i in range(0, len(items), 4)) + "\n")
    return per[1]


def kicks(run, work, tper):
    """Each kicked run against the unkicked one: rows (node, x_rad, q_c, dphi_rad), and checks."""
    c0_all = np.array(run.edges(os.path.join(work, "isf_0.raw"), "d", 0.0, "rise"))
    tk0 = 2.5 * tper
    rows, spread = {}, 0.0
    for name, raw, scale, stride in ISF_RUNS:
        tk = kick_times(tper, stride)
        nk = len(tk)
        c = np.array(run.edges(os.path.join(work, raw), "d", 0.0, "rise"))
        # the linearity run stops early: its crossings against the unkicked run's first ones
        c0 = c0_all[:len(c)]
        if len(c) > len(c0_all) or (stride == 1 and len(c) != len(c0_all)) or \
                np.sum(c0_all < tk[-1] + NCYC * tper) > len(c):
            raise BenchError(f"{raw}: {len(c)} crossings of p1 - n1, the unkicked run {len(c0_all)}")
        dt = c - c0
        before = dt[c0 < tk0].mean() if np.any(c0 < tk0) else 0.0
        shift, out = [], []
        for k in range(nk):
            end = tk[k + 1] if k + 1 < nk else tk[k] + NCYC * tper
            sel = (c > tk[k] + READ * tper) & (c < end)     # the kicked run's crossings between its kicks
            if sel.sum() < 1:
                raise BenchError(f"{raw}: no crossing read after kick {k}")
            shift.append(dt[sel].mean())
            if sel.sum() > 1:
                spread = max(spread, float(np.ptp(dt[sel])) * 2 * math.pi / tper / (QK * scale))
            # the kick's phase in the kicked run itself: the steps before it have moved its ring by up
            # to a radian against the unkicked run (a starved ring keeps the charge it is given)
            kb = np.searchsorted(c, tk[k]) - 1
            x = 2 * math.pi * (tk[k] + 2e-12 - c[kb]) / (c0[kb + 1] - c0[kb])   # the pulse's middle
            prev = before if k == 0 else shift[k - 1]
            sign = 1 if k % 2 == 0 else -1                      # the kicks alternate in sign
            out.append((x % (2 * math.pi), sign * QK * scale, -2 * math.pi * (shift[k] - prev) / tper))
        rows[name] = out
    big = max(np.max(np.abs(np.array([d / q for _, q, d in r]))) for r in rows.values())
    # linearity: 2 qk's step per charge against qk's, at 2 qk's kick phases (periodic interpolation of
    # qk's, whose phases are three times as dense)
    a, b = np.array(rows["p1"]), np.array(rows["p1x2"])
    o = np.argsort(a[:, 0])
    g1 = np.interp(b[:, 0], a[o, 0], a[o, 2] / a[o, 1], period=2 * math.pi)
    lin = float(np.max(np.abs(b[:, 2] / b[:, 1] - g1)) / big)
    if lin > LIN_TOL:
        raise BenchError(f"ISF kicks not linear: 2 qk against 2 x qk differ by {lin:.1%} of the largest step")
    if spread > SETTLE_TOL * big:
        raise BenchError(f"ISF kicks: the two crossings after a kick differ by {spread / big:.1%} of the largest step")
    return rows, lin, spread / big


def bias_points(run, work, tper):
    """The held voltages of BIAS_NODES at NBIAS instants through one cycle from a rising crossing of p1 - n1
    in the unkicked run (before the first kick), interpolated."""
    raw = os.path.join(work, "isf_0.raw")
    c0 = np.array(run.edges(raw, "d", 0.0, "rise"))
    tc = c0[c0 > 0.3 * tper][0]
    if tc + tper > 2.5 * tper:
        raise BenchError("ring_isf: no whole cycle before the first kick")
    a = table(run, raw, BIAS_NODES)
    ts = tc + tper * np.arange(NBIAS) / NBIAS
    vals = np.array([np.interp(ts, a[:, 0], a[:, i + 1]) for i in range(len(BIAS_NODES))]).T
    swing = {n: float(np.ptp(a[(a[:, 0] >= tc) & (a[:, 0] <= tc + tper), i + 1])) for i, n in enumerate(BIAS_NODES)}
    return 2 * math.pi * np.arange(NBIAS) / NBIAS, vals, swing


NOISE_LINE = re.compile(r"^onoise_[a-z]\.(\S+) = (\S+)$")
# BSIM-CMG's and the resistors' generators: a device's own line has none of these suffixes
GENERATORS = ("_1overf", "_thermal", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg",
              "_rs")


# The largest density a device of the ring can give (1 nA/sqrt(Hz); the largest met is about 2e-11 A/sqrt(Hz)).
# A tap load left to the operating point read 30 and 700 A/sqrt(Hz) at one point of ss and ff
# (doc/failures.md); its output is held now. A point above the bound runs once more, and fails the step if
# it reads above it again.
S_MAX = 1e-18


def ring_noise(run, work, xs, vals):
    """ring_noise.sp at each bias point: rows (node, x, device, white, flicker) and the mean capacitances."""
    rows, caps = [], {"p1": [], "vt": []}
    for x, v in zip(xs, vals):
        for attempt in range(2):
            got, cp = _noise_point(run, work, x, v)
            if max(max(w, fl / F_SPOT) for _, _, _, w, fl in got) <= S_MAX:
                break
            note(f"ring_noise at {x:.3f} rad: a density above {S_MAX:.0e} A^2/Hz" +
                 (", once more" if attempt == 0 else ""))
        else:
            raise BenchError(f"ring_noise at {x:.3f} rad: a density above {S_MAX:.0e} A^2/Hz twice")
        rows += got
        for k in caps:
            caps[k].append(cp[k])
    if len(caps["p1"]) != len(xs) or len(caps["vt"]) != len(xs):
        raise BenchError("ring_noise: node capacitances missing")
    return rows, float(np.mean(caps["p1"])), float(np.mean(caps["vt"]))


def _noise_point(run, work, x, v):
    """ring_noise.sp at one bias point: rows (node, x, device, white, flicker) and {p1, vt: capacitance}."""
    rows, caps = [], {}
    with open(os.path.join(work, "ring_bias.spice"), "w") as f:
        f.write(f"* bias point at {x:.4f} rad (benches/ringnoise.py)\n.param " +
                " ".join(f"h{n.replace('xring.', '')}={u:.9e}" for n, u in zip(BIAS_NODES, v)) + "\n")
    text = deck(run, work, "ring_noise")
    node, tot, fl = None, {}, {}
    blocks = []
    for line in text.splitlines():
        line = line.strip()
        m = re.match(r"^cap_(p1|vt) = (\S+)$", line)
        if m:
            caps[m.group(1)] = float(m.group(2))
        if line.startswith("node "):
            if node:
                blocks.append((node, tot, fl))
            node, tot, fl = line.split()[1], {}, {}
            continue
        m = NOISE_LINE.match(line)
        if m and node:
            name, val = m.group(1), float(m.group(2).split(",")[0]) ** 2
            if name.endswith("_1overf"):
                fl[name[:-len("_1overf")]] = val
            elif not name.endswith(GENERATORS):
                tot[name] = val
    if node:
        blocks.append((node, tot, fl))
    if [b[0] for b in blocks] != ["p1", "n1", "p2", "n2", "p3", "n3", "vt"] or any(not b[1] for b in blocks):
        raise BenchError(f"ring_noise at {x:.3f} rad: nodes {[b[0] for b in blocks]} or their devices missing")
    for nd, tot, fl in blocks:
        s = sum(tot.values())
        for dev, t in sorted(tot.items()):
            if t <= 1e-6 * s:
                continue
            f1 = fl.get(dev, 0.0)
            rows.append((nd, x, dev, max(t - f1, 0.0), f1 * F_SPOT))
    if set(caps) != {"p1", "vt"}:
        raise BenchError(f"ring_noise at {x:.3f} rad: node capacitances missing")
    return rows, caps


def det_noise(run, work):
    text = deck(run, work, "det_noise")
    got = dict(re.findall(r"^(gm|ch) = (\S+)$", text, re.M))
    if set(got) != {"gm", "ch"}:
        raise BenchError("det_noise: gm or ch missing")
    spec = np.loadtxt(os.path.join(work, "det_noise.txt"))
    if spec.ndim != 2 or len(spec) < 10:
        raise BenchError("det_noise: spectrum missing")
    return float(got["gm"]), float(got["ch"]), [(f, s * s) for f, s in spec[:, :2]]


def make(run, tables):
    """Every noise table of the corner into the tables folder (blocks.csv must be there already)."""
    import resource
    import time
    t0, c0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    blk = read_blocks(tables)
    band, vctl, cm = int(float(blk["det_band"])), float(blk["det_vctl_v"]), float(blk["det_held_cm_v"])
    work = run.path("ringnoise")
    os.makedirs(work, exist_ok=True)
    for name, src in (("header.spice", run.header), ("cells.spice", run.netlist)):
        p = os.path.join(work, name)
        if os.path.lexists(p):
            os.remove(p)
        os.symlink(os.path.abspath(src), p)
    write_op(work, band, vctl, cm, 1.0 / float(blk["det_f_hz"]))
    tper = snapshot(run, work)
    write_op(work, band, vctl, cm, tper)
    write_kick(work, tper)
    note(f"band {band}, vctl {vctl:.4f} V: period {tper * 1e12:.3f} ps; kicks")
    deck(run, work, "ring_isf")
    isf, lin, settle = kicks(run, work, tper)
    xs, vals, swing = bias_points(run, work, tper)
    note(f"kicks linear within {lin:.1%}, settled within {settle:.1%}; .noise at {NBIAS} bias points")
    rows, cap_p1, cap_vt = ring_noise(run, work, xs, vals)
    gm, ch, spec = det_noise(run, work)
    with open(os.path.join(tables, "isf.csv"), "w") as f:
        f.write("node,x_rad,q_c,dphi_rad\n")
        for name, _, _, _ in ISF_RUNS:
            for x, q, d in isf[name]:
                f.write(f"{name},{x:.6f},{q:.6e},{d:.6e}\n")
    with open(os.path.join(tables, "ringnoise.csv"), "w") as f:
        f.write("node,x_rad,device,white_a2hz,flicker_a2\n")
        for nd, x, dev, w, fl in rows:
            f.write(f"{nd},{x:.6f},{dev},{w:.6e},{fl:.6e}\n")
    with open(os.path.join(tables, "detnoise.csv"), "w") as f:
        f.write("f_hz,s_a2hz\n")
        for fr, s in spec:
            f.write(f"{fr:.6e},{s:.6e}\n")
    wall, cpu = time.time() - t0, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - c0
    op = {"corner": run.corner, "band": band, "vctl_v": vctl, "f_osc_hz": 1.0 / tper, "cap_p1_f": cap_p1,
          "cap_vt_f": cap_vt, "swing_p1_v": swing["p1"], "swing_vt_v": swing["xring.vt"], "kicks": NK,
          "kick_c": QK, "kick_linearity": lin, "kick_settle": settle, "bias_points": NBIAS,
          "f_spot_hz": F_SPOT, "gm_s": gm, "ch_f": ch, "cm_v": cm, "temp_c": run.temp,
          "decks_cpu_s": cpu, "decks_wall_s": wall}
    with open(os.path.join(tables, "noiseop.csv"), "w") as f:
        f.write("name,value\n")
        for k, v in op.items():
            f.write(f"{k},{v}\n" if isinstance(v, (str, int)) else f"{k},{v:.6e}\n")
    note(f"noise tables in {tables}: {wall:.0f} s, ngspice cpu {cpu:.0f} s")
    return op


def main():
    argv = sys.argv[1:]
    if "--tables" not in argv:
        raise BenchError("usage: ringnoise.py --corner C --tables DIR [--dir RUN]")
    i = argv.index("--tables")
    tables = os.path.abspath(argv[i + 1])
    del argv[i:i + 2]
    make(spice.Run("ringnoise", argv), tables)


if __name__ == "__main__":
    spice.main(main)
