#!/usr/bin/env python3
"""One band-search step on transistors (review S1 and R6): the whole deck held as the logic holds it in
SEARCH (hold on, pfd_rst high, pulser off, narrow window), the divider released on a reference edge and
held again 16 reference cycles later, as rtl/blu_seq.sv does.

S1: the divider's rises counted in the window against the count the model predicts from the corner's
committed tables (div_first_edges, div_first_extra_s: the first rise after release) and the ring's period
measured in the same deck. R6: vctl stays within 5 mV of vmid through the step. The band is the lowest
whose table frequency at vmid reaches N f_ref (band 15 if none does). Run by hand:
`python3 benches/searchstep.py --corner tt` (make searchstep CORNER=tt); figures on stdout.
"""
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
from spice import ROOT, BenchError, Run, figure, main  # noqa: E402

WINDOW = 16            # reference cycles between div_rst's release and its return (doc/logic.md, search)
T_SRC = 1.0e-9         # the source's first rising edge
T_CQ = 30e-12          # the logic's flip-flop, clock to div_rst, after ref's edge at the pin
VCTL_TOL = 5e-3        # review R6: vctl within 5 mV of vmid


def tables(corner):
    d = os.path.join(ROOT, "tests", "cases", "tables", corner)
    blocks = {}
    with open(os.path.join(d, "blocks.csv")) as f:
        for row in csv.DictReader(f):
            blocks[row["name"]] = row["value"]
    ring = {}
    with open(os.path.join(d, "ring.csv")) as f:
        for row in csv.DictReader(f):
            ring.setdefault(int(row["band"]), []).append((float(row["vctl_v"]), float(row["freq_hz"])))
    return d, blocks, ring


def pick_band(ring, vmid, target):
    for b in sorted(ring):
        v, f = zip(*sorted(ring[b]))
        if np.interp(vmid, v, f) >= target:
            return b
    return max(ring)


def bench():
    run = Run("searchstep", sys.argv[1:])
    n = loop.N_OF_CORNER[run.corner]
    tdir, blocks, ring = tables(run.corner)
    vmid = float(blocks["vmid_v"])
    band = pick_band(ring, vmid, n * loop.F_REF)
    e_tab = int(float(blocks["div_first_edges"]))
    extra_tab = float(blocks["div_first_extra_s"])
    lock_phase = float(blocks.get("lock_phase_rad", "nan"))
    if math.isnan(lock_phase):
        raise BenchError(f"{tdir}/blocks.csv: no lock_phase_rad")
    k_rel = 1
    t_rel = T_SRC + k_rel * loop.T_REF + T_CQ
    t_back = t_rel + WINDOW * loop.T_REF
    t_stop = t_back + 1e-9
    body = loop.SPINE + f"""
.include {loop.TAPLOAD}
Vdd vdd 0 {{vdd}}
{loop.bits(band, ['b0', 'b1', 'b2', 'b3'])}{loop.bits(0, ['pw0', 'pw1', 'pw2'])}{loop.bits(n - 16, ['n0', 'n1', 'n2', 'n3'])}
Vpe pul_en 0 0
Vhold hold 0 {{vdd}}
Vdrst div_rst 0 PWL(0 {{vdd}} {t_rel:.15e} {{vdd}} {t_rel + 20e-12:.15e} 0 {t_back:.15e} 0 {t_back + 20e-12:.15e} {{vdd}})
Vprst pfd_rst 0 {{vdd}}
Vnar narrow 0 {{vdd}}
Vclr dz_clr 0 0
Ven bias_en 0 {{vdd}}
{loop.ref_source(T_SRC, t_stop)}{loop.REF_DRIVER}
Vdl vddl 0 {{vdd}}
X1 vdd 0 ref clk_out b0 b1 b2 b3 pw0 pw1 pw2 pul_en n0 n1 n2 n3 hold div_rst pfd_rst narrow dz_clr
+ bias_en div_out aup adn vctl blusampler
Xsp vddl 0 clk_out spine
Bd d1 0 V = v(x1.rp1) - v(x1.rn1)
Bm dm 0 V = v(vctl) - v(x1.vmid)
{loop.tap_ic('x1.')}
.options {loop.OPTIONS}
.tran 0.5p {t_stop:.6e} 0 {loop.MAXSTEP}
.save v(d1) v(dm) v(vctl) v(div_out) v(div_rst)
"""
    deck = run.deck("searchstep", body, ["detector", "divider", "blusampler"])
    loop.progress(f"search step: band {band}, N = {n}, {t_stop * 1e9:.0f} ns")
    raw, cpu = loop.run_with_progress(run, deck, t_stop, "search step")

    # the ring's lock-phase instants, as the tables count them
    c1 = np.array(run.edges(raw, "d1", 0.0, "rise"))
    cross = c1[:-1] + lock_phase / (2 * math.pi) * np.diff(c1)
    t_fall = run.edges(raw, "div_rst", run.vdd / 2, "fall")
    t_rise = run.edges(raw, "div_rst", run.vdd / 2, "rise")
    if len(t_fall) != 1 or len(t_rise) != 1:
        raise BenchError(f"div_rst: {len(t_fall)} falls and {len(t_rise)} rises, not one each")
    t0, t1 = t_fall[0], t_rise[0]
    rises = run.edges(raw, "div_out", run.vdd / 2, "rise", t0, t1)
    after = cross[cross > t0]
    period = np.polyfit(np.arange(len(after)), after, 1)[0]
    if len(after) < e_tab + 2:
        raise BenchError("too few ring edges after the release")
    first_pred = after[e_tab - 1] + extra_tab
    pred = first_pred + 2 * n * period * np.arange(0, 20)
    k_pred = int(np.sum(pred < t1))
    # the time between the window's end and the nearest predicted rise: how near the count is to its threshold
    slack = float(np.min(np.abs(pred - t1)))
    dev = run.blumeas("avg", raw, "dm", t0, t1)[0]["avg"]
    rows = [l.split() for l in run.blumeas("table", raw, "dm")[1]]
    dm = np.array([[float(a), float(b)] for a, b in rows])
    sel = (dm[:, 0] >= t0) & (dm[:, 0] <= t1)
    worst = float(np.max(np.abs(dm[sel, 1])))
    figure("n", n, "%d")
    figure("band", band, "%d")
    figure("ring_ghz", 1e-9 / period, "%.4f")
    figure("ring_over_target_pct", 100 * (1 / period / (n * loop.F_REF) - 1), "%.3f")
    figure("count_transistors", len(rises), "%d")
    figure("count_model", k_pred, "%d")
    figure("count_slack_ps", slack * 1e12, "%.1f")
    figure("first_rise_model_ns", (first_pred - t0) * 1e9, "%.4f")
    figure("first_rise_transistors_ns", ((rises[0] - t0) * 1e9) if rises else float("nan"), "%.4f")
    figure("vctl_minus_vmid_avg_mv", dev * 1e3, "%.3f")
    figure("vctl_minus_vmid_worst_mv", worst * 1e3, "%.3f")
    figure("s1_count_agrees", int(len(rises) == k_pred), "%d")
    figure("r6_vctl_within_5mv", int(worst <= VCTL_TOL), "%d")
    figure("deck_cpu_s_per_ns", cpu / (t_stop * 1e9), "%.2f")
    figure("runtime_s", run.runtime(), "%.0f")


if __name__ == "__main__":
    main(bench)
