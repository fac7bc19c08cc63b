#!/usr/bin/env python3
"""Bench agree, its transistor part (specification, step_error_pct; architecture section 9): the corner's
whole transistor deck started locked, the reference's edges 10 ps later from 5 ns, and the output's timing
error over the 150 ns after the step against the model's.

agree(run, tables, state, n) is called by benches/model.py --agree with the model's locked state (the
`name = value` lines of `model/blumodel --tables DIR --state N`, as a dict). It prints step_error_pct and
returns it. The start is bench loop's (benches/loop.py, start_plan) with no offset: the ring started from a
snapshot of its settled state, within 2e-5 of N f_ref in a lean phase run with its real tap loads (up to
three corrections, aimed from the snapshot decks' settled frequency; a move within 5e-5 keeps the
snapshot), the sampler's hold edges on the ring's locking crossing, the reference through the same
two inverters; the whole deck starts from the same snapshot. The lean run holds ref low, so
its sampler only tracks; in the whole deck it also holds, and the ring runs about 2e-4 slower at tt. A
short run of the whole deck without the step (T_CHECK) then measures the start's residual frequency and
phase, and the deck starts again with both taken out (settle_start); each check run stops 0.5 ns after
the last hold edge it measures. A lean run still outside 2e-5 after
its corrections, or a last check outside it, fails the bench (review H1); so does a deck that stops (H2).
Timing error e(t): each output rising edge's time less its place on the ideal grid of period 1/(N f_ref),
taken relative to its mean over the last 4 ns before the step; positive = the output late, so it rises
from 0 to 10 ps. The model prints each output edge against its (stepped) reference edge, one line
"e t_s e_s" a reference cycle, which falls from -10 ps to 0: 10 ps is added after the step to compare.
The model's reference edges fall on its own grid (0, 4, 8 ns), the deck's where the start put them: each
model line is compared with the transistor e at the deck's hold edge of the same reference cycle, counted
from the first stepped edge.
Run by hand, `benches/agree.py --corner tt --tables DIR` runs the transistor part from the model's state
on the tables of DIR (made before by benches/model.py --tables-only) and the comparison, and keeps both
e(t) in the run folder (agree_tr.txt; agree_model.txt on the deck's time axis).
"""
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
from spice import ROOT, BenchError, Run, figure, main  # noqa: E402

T_STEP = 5e-9          # specification: the reference's edges step at 5 ns
STEP = 10e-12          # by 10 ps, later
T_AFTER = 150e-9       # compared over the 150 ns after the step
T_PRE = 4e-9           # e(t) is taken relative to its mean over this long before the step
LOCK_TOL = 2e-5        # the ring within 2e-5 of N f_ref at the start (the note after G5)
T_STOP = T_STEP + T_AFTER + 0.5e-9
T_CHECK = 13e-9        # the start's check run: two whole reference cycles after the ring's start-up, before
T_CHECK_FROM = 2.5e-9  # the PFD leaves reset; the ring's start-up transient is over by T_CHECK_FROM
T_CHECK_PAST = 0.5e-9  # each check run stops this long after the last hold edge before T_CHECK - 0.5 ns
CHECKS = 2             # check runs, each correcting the start; the second shows what the first left
# A MOS capacitor's internal nodes (drain and source on one net) and the dynamic nodes of the divide-by-2
# have no DC path: at tt the whole deck's operating point failed (gmin and source stepping) for a 0.2 mV
# move of vctl. loop.OPTIONS carries rshunt=1e12 for them.
OPTIONS = loop.OPTIONS


def blocks(tables):
    """blocks.csv of a tables folder as a dict of floats (strings kept where a value is no number)."""
    out = {}
    with open(os.path.join(tables, "blocks.csv")) as f:
        next(f)
        for line in f:
            k, _, v = line.strip().partition(",")
            try:
                out[k] = float(v)
            except ValueError:
                out[k] = v
    return out


def hold_edges(plan, t0, t1, t_step=None):
    """The deck's hold edges (the sampler's switch opening) in t0..t1: the source's rising edges, stepped
    from t_step, plus the driver's delay to the hold edge."""
    k = np.arange(int(np.ceil((t0 - plan["t_src"] - plan["d_hold"]) / loop.T_REF)) - 1,
                  int((t1 - plan["t_src"]) / loop.T_REF) + 2)
    src = plan["t_src"] + k * loop.T_REF
    if t_step is not None:
        src = np.where(src >= t_step, src + STEP, src)
    h = src + plan["d_hold"]
    return h[(h >= t0) & (h <= t1)]


def filter_charge(t, vctl, blk):
    """Charge on the filter's two capacitors, Cp vctl + Cz vz, with vz integrated from vctl through Rz from
    its start at vctl (the deck's .ic)."""
    rz, cz, cp = blk["rz_ohm"], blk["cz_f"], blk["cp_f"]
    vz = np.empty_like(vctl)
    vz[0] = vctl[0]
    tau = rz * cz
    for i in range(1, len(t)):
        a = np.exp(-(t[i] - t[i - 1]) / tau)
        vz[i] = vz[i - 1] * a + 0.5 * (vctl[i] + vctl[i - 1]) * (1 - a)
    return cp * vctl + cz * vz


def settle_start(run, st, plan, n, blk, tag="agree_pre"):
    """The whole deck without the step from the plan's start, to T_CHECK_PAST after the last hold edge before
    T_CHECK - 0.5 ns (11.16 ns at tt). Over the whole reference cycles after T_CHECK_FROM: the ring's
    residual frequency at the start's vctl, from the output's timing error less what vctl's excursions
    give through K_v (e = -(K_v/f) int(vctl - v_s) dt + b t + c), and the ring's phase at
    the hold edges, from the detector's charge there over K_d. Returns the plan with vctl and the junction
    moved by b f / K_v and the reference's edges moved onto the phase's zero, and the two residuals it
    found."""
    h = hold_edges(plan, T_CHECK_FROM, T_CHECK - 0.5e-9)
    if len(h) < 2:
        raise BenchError(f"agree start check: {len(h)} hold edges after {T_CHECK_FROM * 1e9:.1f} ns")
    # The deck ends 0.5 ns after the last hold edge it measures (nothing later enters the figures), on a
    # whole 10 ps: the deck prints its stop time to 7 digits, and a stop rounded down ends short of it.
    t_stop = min(T_CHECK, math.ceil((h[-1] + T_CHECK_PAST) / 1e-11) * 1e-11)
    raw, _ = loop.whole_deck(run, st, plan, n, t_stop=t_stop, tag=tag, options=OPTIONS)
    rows = run.blumeas("table", raw, "v(vctl)")[1]
    tab = np.array([[float(x) for x in r.split()] for r in rows])
    t, v = tab[:, 0], tab[:, 1]
    period = 1.0 / (n * loop.F_REF)
    edges = np.array(run.edges(raw, "clk_out", run.vdd / 2, "rise", h[0], h[-1]))
    if len(edges) < 20:
        raise BenchError(f"agree start check: {len(edges)} output edges")
    e = edges - edges[0] - np.round((edges - edges[0]) / period) * period
    integ = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1] - 2 * plan["vctl"]) * np.diff(t))])
    kvf = st["kv"] / (n * loop.F_REF)
    y = e + kvf * np.interp(edges, t, integ)
    b, _ = np.polyfit(edges, y, 1)           # residual: the ring slow by b (the output late by b a second)
    q = filter_charge(t, v, blk)
    dq = [np.interp(x + 0.9 * loop.T_REF, t, q) - np.interp(x - 0.05e-9, t, q) for x in h[:-1]]
    kd = blk[f"kd_c_per_rad_pw{st['pw']}"]
    theta = float(np.mean(dq)) / kd          # VCO rad, positive = ring early at the hold edge
    dv = b * n * loop.F_REF / st["kv"]
    new = dict(plan, vctl=plan["vctl"] + dv, vz=plan["vz"] + dv,
               t_src=plan["t_src"] - theta / (2 * np.pi * n * loop.F_REF))
    loop.progress(f"agree: start check: ring {-b:+.2e} from N f_ref, phase {theta:+.4f} rad at the hold edges;"
                  f" vctl {new['vctl']:.6f} V, source {(new['t_src'] - plan['t_src']) * 1e12:+.2f} ps")
    return new, -b, theta


def start_gate(f_res, tol=LOCK_TOL):
    """Review H1: the last check's residual frequency outside LOCK_TOL fails the bench."""
    if not abs(f_res) <= tol:
        raise BenchError(f"agree start check: the ring {f_res:+.2e} from N f_ref after {CHECKS} check(s) "
                         f"(tolerance {tol:.0e})")


def transistor_step(run, st, n, blk, tag="agree"):
    """The whole deck started locked, the step at T_STEP; returns (t, e) arrays over the step's window,
    the deck's CPU seconds and the plan (with the start check's residuals, printed as figures; a residual
    frequency outside LOCK_TOL fails the bench before the deck runs)."""
    c0 = loop.cpu_children()
    mark = loop.lap("")
    plan = loop.start_plan(run, st, n, fast=0.0, offset=0.0, tol=LOCK_TOL, corrections=3, tag="agree_phase")
    mark = loop.lap("agree start plan (driver, snapshots, lean phase runs)", mark)
    c1 = loop.cpu_children()
    loop.progress(f"agree: start {plan['f_start'] / (n * loop.F_REF) - 1:+.2e} from N f_ref")
    for i in range(CHECKS):
        plan, f_res, theta = settle_start(run, st, plan, n, blk, tag=f"agree_pre{i + 1}")
        mark = loop.lap(f"agree start check {i + 1}", mark)
    plan["pre_f_residual"], plan["pre_theta"] = f_res, theta
    figure("agree_start_ppm", f_res * 1e6, "%.1f")
    figure("agree_start_phase_rad", theta, "%.4f")
    start_gate(f_res)
    c2 = loop.cpu_children()
    raw, cpu = loop.whole_deck(run, st, plan, n, t_stop=T_STOP, t_step=T_STEP, step=STEP, tag=tag, options=OPTIONS)
    loop.progress(f"agree: ngspice CPU: start {c1 - c0:.0f} s, checks {c2 - c1:.0f} s, deck {cpu:.0f} s")
    edges = np.array(run.edges(raw, "clk_out", run.vdd / 2, "rise", T_STEP - T_PRE, T_STEP + T_AFTER))
    if len(edges) < 100:
        raise BenchError(f"agree: only {len(edges)} output edges")
    period = 1.0 / (n * loop.F_REF)
    k = np.round((edges - edges[0]) / period)
    if np.any(np.diff(k) != 1):
        raise BenchError("agree: an output edge is missing or doubled (a cycle slip)")
    e = edges - edges[0] - k * period
    pre = edges < T_STEP
    e -= e[pre].mean()
    np.savetxt(run.path("agree_tr.txt"), np.column_stack([edges, e]), fmt="%.9e")
    return edges, e, cpu, plan


def model_step(tables, n, lean=False):
    """The model's e(t) after the same step: `model/blumodel --tables DIR [--lean] --step N --step-ps 10
    --at-ns 5 --for-ns 150`, one line "e t_s e_s" per output edge window; lean on the step's own tables."""
    exe = os.path.join(ROOT, "model", "blumodel")
    r = subprocess.run([exe, "--tables", tables] + (["--lean"] if lean else []) +
                       ["--step", str(n), "--step-ps", "10", "--at-ns", "5", "--for-ns", "150"],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"blumodel --step {n}: exit {r.returncode}: {r.stderr.strip()[-300:]}")
    rows = []
    for line in r.stdout.splitlines():
        w = line.split()
        if w and w[0] == "e":
            if len(w) != 3:
                raise BenchError(f"blumodel --step: garbled line {line!r}")
            rows.append((float(w[1]), float(w[2])))
    if len(rows) < 10:
        raise BenchError(f"blumodel --step: {len(rows)} lines of e(t)")
    a = np.array(rows)
    pre = a[:, 0] < T_STEP
    if not pre.any() or pre.all():
        raise BenchError("blumodel --step: no e(t) on one side of the step")
    a[:, 1] -= a[pre, 1][-1]
    # The model gives each output edge against its reference edge, so the step shows at once as -10 ps and
    # decays; the transistor e(t) is against the unstepped grid. Put the model's on the grid too.
    first = a[~pre, 1][0]
    if abs(first + STEP) > 0.3 * STEP:
        raise BenchError(f"blumodel --step: e just after the step is {first * 1e12:.2f} ps, not about "
                         f"-{STEP * 1e12:.0f} ps (the output against its reference edge)")
    a[~pre, 1] += STEP
    return a[:, 0], a[:, 1]


def step_error_pct(t_tr, e_tr, t_mod, e_mod, shift):
    """100 max |e_tr - e_model| / 10 ps over the 150 ns after the step, at the model's reference edges; the
    transistor e (interpolated between its edges) at the deck's hold edge of the same cycle, `shift` later."""
    sel = (t_mod >= T_STEP) & (t_mod <= T_STEP + T_AFTER)
    if sel.sum() < 10 or t_tr[0] > T_STEP or t_tr[-1] < t_mod[sel][-1] + shift:
        raise BenchError("agree: the transistor and model windows do not cover the 150 ns after the step")
    d = np.interp(t_mod[sel] + shift, t_tr, e_tr) - e_mod[sel]
    return 100.0 * np.max(np.abs(d)) / STEP


def cycle_shift(plan, t_mod):
    """Deck time less model time of the first stepped reference edge (the model's lines are its edges)."""
    first = hold_edges(plan, T_STEP, T_STEP + 2 * loop.T_REF, t_step=T_STEP)
    after = t_mod[t_mod >= T_STEP]
    if len(first) == 0 or len(after) == 0:
        raise BenchError("agree: no stepped reference edge")
    return float(first[0] - after[0])


def agree(run, tables, state, n, lean=False):
    """The comparison: prints and returns step_error_pct (benches/model.py --agree prints runtime_s); lean:
    the model on the step's own tables (benches/agree_tables.py)."""
    st = loop.state_from_model(state, tables)
    t_tr, e_tr, cpu, plan = transistor_step(run, st, n, blocks(tables))
    t_mod, e_mod = model_step(tables, n, lean)
    shift = cycle_shift(plan, t_mod)
    np.savetxt(run.path("agree_model.txt"), np.column_stack([t_mod + shift, e_mod]), fmt="%.9e")
    pct = step_error_pct(t_tr, e_tr, t_mod, e_mod, shift)
    figure("step_error_pct", pct, "%.1f")
    figure("agree_pre_pp_ps", np.ptp(e_tr[t_tr < T_STEP]) * 1e12, "%.2f")
    figure("agree_deck_cpu_s_per_ns", cpu / (T_STOP * 1e9), "%.2f")
    return pct


def bench():
    """The transistor part and the comparison alone, on a tables folder made before, at one corner."""
    argv = sys.argv[1:]
    if "--tables" not in argv:
        raise BenchError("--tables DIR is needed: the start and the comparison take the model's state, the "
                         "filter and K_d from that folder")
    i = argv.index("--tables")
    tables = os.path.abspath(argv[i + 1])
    del argv[i:i + 2]
    run = Run("agree", argv)
    n = loop.N_OF_CORNER[run.corner]
    import model
    lean = "step_band" in blocks(tables)
    agree(run, tables, model.model_state(tables, n, lean), n, lean)
    figure("runtime_s", run.runtime(), "%.0f")


if __name__ == "__main__":
    main(bench)
