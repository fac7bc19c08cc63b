#!/usr/bin/env python3
"""Bench agree, its transistor part (specification, step_error_pct; architecture section 9): the corner's
whole transistor deck started locked, the reference's edges 10 ps later from 5 ns, and the output's timing
error over the 150 ns after the step against the model's.

agree(run, tables, state, n) is called by benches/model.py --agree with the model's locked state (the
`name = value` lines of `model/blumodel --tables DIR --state N`, as a dict). It prints step_error_pct and
returns it. The start is bench loop's (benches/loop.py, start_plan) with no offset: the ring within 2e-5 of
N f_ref in a lean phase run with its real tap loads (up to three corrections), the sampler's hold edges on
the ring's locking crossing, the reference through the same two inverters.
Timing error e(t): each output rising edge's time less its place on the ideal grid of period 1/(N f_ref),
taken relative to its mean over the last 4 ns before the step; positive = the output late, so it rises
from 0 to 10 ps. The model prints each output edge against its (stepped) reference edge, one line
"e t_s e_s" a reference cycle, which falls from -10 ps to 0: 10 ps is added after the step to compare.
Run by hand, `benches/agree.py --corner tt` runs the transistor part alone from the lean ring state and
prints its e(t) (agree_tr.txt in the run folder) and the settled step.
"""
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


def transistor_step(run, st, n, tag="agree"):
    """The whole deck started locked, the step at T_STEP; returns (t, e) arrays over the step's window and
    the deck's CPU seconds."""
    plan = loop.start_plan(run, st, n, fast=0.0, offset=0.0, tol=LOCK_TOL, corrections=3, tag="agree_phase")
    loop.progress(f"agree: start {plan['f_start'] / (n * loop.F_REF) - 1:+.2e} from N f_ref")
    raw, cpu, fallback = loop.whole_deck_or_fallback(run, st, plan, n, t_stop=T_STOP, t_step=T_STEP, step=STEP,
                                                     tag=tag)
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
    return edges, e, cpu, fallback, plan


def model_step(tables, n):
    """The model's e(t) after the same step: `model/blumodel --tables DIR --step N --step-ps 10 --at-ns 5
    --for-ns 150`, one line "e t_s e_s" per output edge window."""
    exe = os.path.join(ROOT, "model", "blumodel")
    r = subprocess.run([exe, "--tables", tables, "--step", str(n), "--step-ps", "10", "--at-ns", "5",
                        "--for-ns", "150"], capture_output=True, text=True)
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


def step_error_pct(t_tr, e_tr, t_mod, e_mod):
    """100 max |e_tr - e_model| / 10 ps over the 150 ns after the step, at the model's times (the
    transistor e interpolated between its edges)."""
    sel = (t_mod >= T_STEP) & (t_mod <= T_STEP + T_AFTER)
    if sel.sum() < 10 or t_tr[0] > T_STEP or t_tr[-1] < T_STEP + T_AFTER - 1e-9:
        raise BenchError("agree: the transistor and model windows do not cover the 150 ns after the step")
    d = np.interp(t_mod[sel], t_tr, e_tr) - e_mod[sel]
    return 100.0 * np.max(np.abs(d)) / STEP


def agree(run, tables, state, n):
    """The comparison: prints and returns step_error_pct (benches/model.py --agree prints runtime_s)."""
    st = loop.state_from_model(state, tables)
    t_tr, e_tr, cpu, fallback, _ = transistor_step(run, st, n)
    t_mod, e_mod = model_step(tables, n)
    pct = step_error_pct(t_tr, e_tr, t_mod, e_mod)
    figure("step_error_pct", pct, "%.1f")
    figure("agree_integration_fallback", fallback, "%d")
    figure("agree_deck_cpu_s_per_ns", cpu / (T_STOP * 1e9), "%.2f")
    return pct


def bench():
    """The transistor part alone, from the lean ring state, at one corner."""
    run = Run("agree")
    n = loop.N_OF_CORNER[run.corner]
    st = loop.locked_state(run, n)
    t, e, cpu, fallback, plan = transistor_step(run, st, n)
    late = (t > T_STEP + T_AFTER - 20e-9)
    figure("n", n, "%d")
    figure("band", st["band"], "%d")
    figure("start_ppm", (plan["f_start"] / (n * loop.F_REF) - 1) * 1e6, "%.1f")
    figure("e_pre_pp_ps", np.ptp(e[t < T_STEP]) * 1e12, "%.3f")
    figure("e_peak_ps", e.max() * 1e12, "%.3f")
    for dt in (10, 20, 50, 100):
        near = np.abs(t - T_STEP - dt * 1e-9) < 1e-9
        figure(f"e_at_{dt}ns_ps", e[near].mean() * 1e12, "%.3f")
    figure("e_last20ns_ps", e[late].mean() * 1e12, "%.3f")
    figure("integration_fallback", fallback, "%d")
    figure("deck_cpu_s_per_ns", cpu / (T_STOP * 1e9), "%.2f")
    figure("runtime_s", run.runtime(), "%.0f")


if __name__ == "__main__":
    main(bench)
