#!/usr/bin/env python3
"""make crossings: each block's shortest bench once at the crossings that the ranges allow, outside CI.

Four cases (specification, The check): slow and cold (ss at 0 C); fast and hot at low supply (ff at 105 C and
0.665 V); passives against transistors (ss devices with rscale = cscale = 0.85, ff devices with 1.15). In
each, the oscillator bench by `signoff sim ... vco --corner C --at ...` (an --at temp replaces the rows' own
temperature pair; without it the bench runs 0 and 105 C as its rows do) and the block decks of
benches/blockdecks.py with the same settings, one ngspice at a time. Each figure is held to its row in the
limits file or to the block's aim below (architecture section 3 and the design review), and the result
goes to doc/crossings.md (or --doc); a bench or deck that fails shows as failed with its reason.

usage: benches/crossings.py [--out build/crossings] [--doc doc/crossings.md] [--lanes 1]
"""
import argparse
import concurrent.futures
import os
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sweep  # noqa: E402

CASES = [
    ("ss-cold", "slow and cold", "ss", {"temp": "0"}),
    ("ff-hot-lowv", "fast and hot at low supply", "ff", {"temp": "105", "vdd": "0.665"}),
    ("ss-passives-low", "slow devices, passives -15 %", "ss", {"rscale": "0.85", "cscale": "0.85"}),
    ("ff-passives-high", "fast devices, passives +15 %", "ff", {"rscale": "1.15", "cscale": "1.15"}),
]

# Block aims: (deck.figure, kind, bound, source). The sampler and bias decks print their failures figure only
# with an ERROR line, which fails the deck, so it has no aim here. kind: min, max, eq (within 1e-3 of bound, relative),
# absmax (|value| <= bound), within (between two figures of the same case, named in bound).
AIMS = [
    ("vco.fmin_ghz", "max", 3.9, "architecture section 3, ring: covers 3.9-5.1 GHz at every corner and temperature"),
    ("vco.fmax_ghz", "min", 5.1, "architecture section 3, ring: covers 3.9-5.1 GHz"),
    ("vco.kv_spread_pct", "max", 10, "architecture section 3, ring: K_v within +-10 % over the central 80 % (R2)"),
    ("vco.ring_power_mw", "max", 3.0, "architecture section 3, ring: <= 3.0 mW"),
    ("dzd_windows.tdz_narrow_pulse_ps", "max", 25, "architecture section 3, dzd: <= 25 ps while narrow"),
    ("dzd_windows.tdz_wide_pulse_ps", "min", 175, "review H14: the wide window >= T_vco/2 + 50 ps at 4.0 GHz"),
    ("dzd_windows.dzd_flag_kept_during_clr", "eq", 1, "review R9: a flag set while clr is high stays set"),
    ("dzd_windows.dzd_flag_cleared_at_edge", "eq", 1, "review R9: clr's next edge clears the flag"),
    ("dzd_windows.dzd_flag_set_over_clear", "eq", 1, "review R9: a set that outlasts a clear pulse is kept"),
    ("startup.vctl_settle_ns", "max", 64, "review R10: vctl within 5 mV of vmid before the search (16 reference cycles)"),
    ("startup.ring_ghz", "min", 0.5, "review R10: the ring runs from power-up"),
    ("fll_divider.div_n20_ratio", "eq", 40, "the divider's output at f_ref/2: the ring over 2N, N = 20"),
    ("fll_divider.div_n20_ratio_next", "eq", 40, "the divider's output at f_ref/2: the ring over 2N, N = 20"),
    ("fll_divider.div_n16_ratio", "eq", 32, "the divider's output at f_ref/2: the ring over 2N, N = 16"),
    ("fll_divider.div_power_5ghz_mw", "max", 1.0, "architecture section 3, div23: <= 1.0 mW with div2 at 5 GHz"),
    ("fll_div2.div2_1ghz_ratio", "eq", 1.0, "div2 divides by 2 from 1 to 5.5 GHz"),
    ("fll_div2.div2_5p5ghz_ratio", "eq", 1.0, "div2 divides by 2 from 1 to 5.5 GHz"),
    ("fll_div2.div2_250mhz_ratio", "eq", 1.0, "div2 holds its state at 250 MHz (the reference)"),
    ("fll_cp.cp_up_window_pct", "max", 10, "architecture section 3, cp: up within 10 % over the window"),
    ("fll_cp.cp_dn_window_pct", "max", 10, "architecture section 3, cp: dn within 10 % over the window"),
    ("fll_pfd_dzd.pfd_dzd_wide_upg_300ps_lead", "eq", 1, "a 300 ps lead passes the wide window"),
    ("fll_pfd_dzd.pfd_dzd_wide_upg_100ps_lead", "eq", 0, "a 100 ps lead stays inside the wide window"),
    ("fll_pfd_dzd.pfd_dzd_wide_dng_300ps_lag", "eq", 1, "a 300 ps lag passes the wide window"),
    ("fll_pfd_dzd.pfd_dzd_wide_upg_300ps_lag", "eq", 0, "no up pulse on a lag"),
    ("fll_pfd_dzd.pfd_dzd_wide_dng_on_leads", "eq", 0, "no down pulse on a lead"),
    ("fll_pfd_dzd.pfd_dzd_narrow_upg_100ps_lead", "eq", 1, "a 100 ps lead passes the narrow window"),
    ("detector_pulser.pulser_failures", "eq", 0, "the deck's own checks"),
    ("detector_pulser.pw_nonmonotonic", "eq", 0, "pulse width rises with the code"),
    ("detector_pulser.falling_edge_pulses", "eq", 0, "no pulse at ref's falling edge"),
    ("detector_sampler.sampler_power_uw", "max", 800, "architecture section 3, sampler: <= 0.8 mW"),
    ("detector_gm.gm_window_width_v", "min", 0.30, "architecture section 3: control window >= 0.30 V at every corner"),
    ("detector_tb.detector_failures", "eq", 0, "the deck's own checks"),
    ("detector_tb_pw3.detector_failures", "eq", 0, "the deck's own checks"),
    ("detector_zero.detector_failures", "eq", 0, "the deck's own checks"),
    ("detector_zero.detector_q0_pct_pw4", "absmax", 1, "architecture section 3, gmcell: charge at zero input <= 1 %"),
    ("detector_zero.detector_q0_pct_pw3", "absmax", 1, "architecture section 3, gmcell: charge at zero input <= 1 %"),
    ("bias_tb.bias_power_uw", "max", 200, "architecture section 3, bias: <= 0.2 mW"),
    ("bias_tb.bias_settle_ns_ib_gm", "max", 64, "architecture section 3, bias: settles in <= 16 reference cycles"),
    ("bias_tb.bias_settle_ns_ib_cp", "max", 64, "architecture section 3, bias: settles in <= 16 reference cycles"),
    ("bias_tb.bias_settle_ns_vmid", "max", 64, "architecture section 3, bias: settles in <= 16 reference cycles"),
    ("bias_tb.bias_vmid_v", "within", ("detector_gm.gm_window_lo_v", "detector_gm.gm_window_hi_v"),
     "review H16: vmid inside the control window at every corner"),
]


def aim_margin(kind, bound, value, figs):
    """(text of the aim, margin: positive when met). figs holds the case's other figures (for within)."""
    if value != value:
        return None, float("-inf")
    if kind == "min":
        return f"≥ {bound:g}", value - bound
    if kind == "max":
        return f"≤ {bound:g}", bound - value
    if kind == "absmax":
        return f"|x| ≤ {bound:g}", bound - abs(value)
    if kind == "eq":
        tol = 1e-3 * max(1.0, abs(bound))
        return f"= {bound:g}", tol - abs(value - bound)
    if kind == "within":
        lo, hi = (figs.get(b) for b in bound)
        if lo is None or hi is None:
            return f"within {bound[0]} … {bound[1]} (not measured)", float("-inf")
        return f"within {lo:.4g} … {hi:.4g} V ({bound[0].split('.')[1]} … {bound[1].split('.')[1]})", \
            min(value - lo, hi - value)
    raise ValueError(kind)


def at_args(at):
    return [x for k, v in at.items() for x in ("--at", f"{k}={v}")]


def jobs_for(case, out):
    cid, _, corner, at = case
    f_vco = os.path.join(out, f"vco-{cid}")
    f_blk = os.path.join(out, f"blocks-{cid}")
    return [
        {"case": cid, "bench": "vco", "log": os.path.join(sweep.ROOT, f_vco + ".log"), "folder": f_vco,
         "cmd": ["signoff", "sim", sweep.CONFIG, "vco", "--corner", corner] + at_args(at)
         + ["--out", f_vco, "-j", "1"]},
        {"case": cid, "bench": "blocks", "log": os.path.join(sweep.ROOT, f_blk + ".log"),
         "cmd": ["python3", "benches/blockdecks.py", "--corner", corner, "-j", "1", "--dir", f_blk]
         + at_args(at)},
    ]


def judge(case, jobs, spec_rows, misses):
    """Table lines for one case."""
    cid, label, corner, at = case
    lines = []
    vco = next(j for j in jobs if j["bench"] == "vco")
    blk = next(j for j in jobs if j["bench"] == "blocks")
    vfigs, vbad = sweep.sim_figures(vco["text"], "vco", vco["folder"])
    bfigs, bfail = sweep.parse_blocks(blk["text"])
    if vbad or not vfigs:
        why = "; ".join(vbad[-3:]) or f"exit {vco['rc']}, no figure printed"
        lines.append(f"| {label} | vco | **failed**: {why} | | | **miss** |")
        misses.append(f"{label}: vco failed: {why}")
    if blk["rc"] != 0 and not bfail:
        bfail = {"(all)": f"exit {blk['rc']}"}
    for d, why in bfail.items():
        lines.append(f"| {label} | {d} | **failed**: {why} | | | **miss** |")
        misses.append(f"{label}: deck {d} failed: {why}")
    # every figure of the case under deck.name, with the vco's per temperature
    flat = {f"{d}.{n}": v[-1] for d, fs in bfigs.items() for n, v in fs.items()}
    for where, figs in vfigs.items():
        for n, vals in figs.items():
            f = f"vco.{n}"
            for r in sweep.rows_for(f, corner, spec_rows):
                v, g = sweep.worst(r, vals)
                ok = g >= 0
                lines.append(f"| {label} | vco ({where}) | {n} = {sweep.fmt(v)} | row {r['name']}: "
                             f"{sweep.limit_text(r)} | {sweep.fmt(g)} | {'pass' if ok else '**miss**'} |")
                if not ok and not r.get("stretch"):
                    misses.append(f"{label}: row {r['name']} vco.{n} = {sweep.fmt(v)} at {where} "
                                  f"({sweep.limit_text(r)})")
            for fig, kind, bound, src in AIMS:
                if fig == f:
                    txt, g = aim_margin(kind, bound, vals[-1], flat)
                    ok = g >= 0
                    lines.append(f"| {label} | vco ({where}) | {n} = {sweep.fmt(vals[-1])} | aim {txt} ({src}) "
                                 f"| {sweep.fmt(g)} | {'pass' if ok else '**miss**'} |")
                    if not ok:
                        misses.append(f"{label}: aim {fig} = {sweep.fmt(vals[-1])} at {where} ({txt}; {src})")
    for fig, kind, bound, src in AIMS:
        d = fig.split(".")[0]
        if d == "vco" or d in bfail:
            continue
        if fig not in flat:
            lines.append(f"| {label} | {d} | {fig.split('.')[1]} not printed | aim ({src}) | | **miss** |")
            misses.append(f"{label}: {fig} not printed")
            continue
        v = flat[fig]
        txt, g = aim_margin(kind, bound, v, flat)
        ok = g >= 0
        lines.append(f"| {label} | {d} | {fig.split('.')[1]} = {sweep.fmt(v)} | aim {txt} ({src}) "
                     f"| {sweep.fmt(g)} | {'pass' if ok else '**miss**'} |")
        if not ok:
            misses.append(f"{label}: aim {fig} = {sweep.fmt(v)} ({txt}; {src})")
    return lines, bfigs


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default="build/crossings")
    ap.add_argument("--doc", default="doc/crossings.md")
    ap.add_argument("--lanes", type=int, default=1, help="runs at a time, one ngspice each")
    ap.add_argument("cases", nargs="*", default=[c[0] for c in CASES])
    a = ap.parse_args()
    cases = [c for c in CASES if c[0] in a.cases]
    if len(cases) != len(a.cases):
        raise SystemExit(f"crossings.py: cases are {', '.join(c[0] for c in CASES)}")
    os.makedirs(os.path.join(sweep.ROOT, a.out), exist_ok=True)
    commit, when = sweep.provenance()
    spec_rows = sweep.rows()
    jobs = [j for c in cases for j in jobs_for(c, a.out)]
    lock = threading.Lock()
    t0 = time.time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.lanes)) as ex:
        jobs = list(ex.map(lambda j: sweep.execute(j, lock), jobs))
    wall = time.time() - t0

    misses, table, other = [], [], []
    for c in cases:
        lines, bfigs = judge(c, [j for j in jobs if j["case"] == c[0]], spec_rows, misses)
        table += lines
        held = {f for f, *_ in AIMS}
        rest = [f"{d}.{n} = {sweep.fmt_values(v)}" for d, fs in bfigs.items() for n, v in fs.items()
                if f"{d}.{n}" not in held]
        other.append(f"- {c[1]}: " + "; ".join(rest))
    doc = ["# Crossings", "",
           f"Generated by benches/crossings.py (`make crossings LANES={a.lanes}`: {a.lanes} run(s) at a time); "
           "do not edit. "
           f"Run of {when} on commit {commit}, pre-layout on ASAP7's predictive models, once and outside CI "
           "(specification, The check). Each block's shortest bench: the oscillator bench and the block decks "
           "of benches/blockdecks.py. Each figure is held to its row of the limits file or to its block's "
           "aim (architecture section 3 and the design review); margin is the distance to it, positive "
           "when met.", "",
           "| case | corner | settings |", "|---|---|---|"]
    for cid, label, corner, at in cases:
        doc.append(f"| {label} | {corner} | {', '.join(f'{k} = {v}' for k, v in at.items())} "
                   "(the rest from the corner) |")
    doc += ["", "An --at temp replaces the oscillator rows' own pair of temperatures, so the two cases that set "
            "temp run the vco bench at that temperature alone; the passives cases run it at 0 and 105 C.", "",
            "| case | bench | figure | held to | margin | result |", "|---|---|---|---|---|---|"] + table
    doc += ["", "## Misses", ""] + ([f"- {m}" for m in misses] or ["None."])
    doc += ["", "## Other figures of the block decks (no aim)", ""] + other
    doc += ["", "## Runs", "", "| case | bench | command | exit | wall min | CPU min |", "|---|---|---|---|---|---|"]
    tc = 0.0
    for j in jobs:
        tc += j["cpu"]
        doc.append(f"| {j['case']} | {j['bench']} | `{' '.join(j['cmd'])}` | {j['rc']} | {j['wall'] / 60:.1f} "
                   f"| {j['cpu'] / 60:.1f} |")
    doc += ["", f"The whole run: {wall / 60:.1f} min wall, {tc / 60:.1f} core-minutes of CPU."]
    path = os.path.join(sweep.ROOT, a.doc)
    with open(path, "w") as f:
        f.write("\n".join(doc) + "\n")
    print(f"wrote {a.doc}: {len(misses)} misses")


if __name__ == "__main__":
    main()
