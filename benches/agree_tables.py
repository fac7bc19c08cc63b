"""Bench agree's own tables (architecture section 9): what the locked loop's step uses, measured at the corner
on transistors, and nothing more. The band and code come from a lean run of the model's search, as bench
loop takes them; then that band's ring at the whole-loop decks' 2 ps step, the detector's curves at the
loop's code and REF_CODE at both vctl of that band, the divider and the reference divide-by-2 there, the
wide dead-zone window, and the idle pump. `model/blumodel --lean` reads the folder (load_step_tables): a locked
loop that fails if its frequency loop's pump turns on, since no pump charge is measured here.
"""
import os

import numpy as np

import characterise as ch
import loop
from spice import BenchError


def ring_band(run, band, lo, hi):
    """One band at the ring table's levels, at R_STEP_REF (the whole-loop decks' step, so no step
    correction); holds sized again from its own slowest point where one is short of three edges."""
    order = ch.ring_levels(lo, hi, run.vdd)
    _, with_bias = ch.ring_inst(run, "r", "vctl", ["b0", "b1", "b2", "b3"], ch.TAPS)
    hold = ch.R_HOLD
    for _ in range(2):
        deck, holds, tstop = ch._ring_deck(run, band, order, with_bias, hold, maxstep=ch.R_STEP_REF)
        pts, short = ch._ring_freqs(run, run.ngspice(deck, tstop), holds)
        running = [f for _, f in pts if f > 0]
        if not short or not running:
            break
        hold = ch.R_SETTLE + ch.R_PERIODS / (0.9 * min(running))
    if pts[0][1] <= 0:
        raise BenchError(f"ring band {band}: no oscillation at mid-window")
    return sorted(pts)


def idle_pump(run, levels):
    """The pump with both inputs low, vctl and the junction held together by a DC sweep: its currents into
    each node (signed, positive into the node) at the given levels."""
    z = ch._cp_extra(run)
    conn = {"vdd": "vdd", "vss": "0", "upg": "lo", "dng": "lo", "ib": "ib_cp", "vctl": "ov"}
    if z:
        conn[z] = "oz"
    body = f"""
Vdd vdd 0 {{vdd}}
{ch.bias_inst(run)}
Vlo lo 0 0
{ch.inst(run, 'i', 'cp', conn)}
Vog og 0 0.35
Eov ov 0 og 0 1
""" + ("Eoz oz 0 og 0 1\n" if z else "") + f"""
.dc Vog 0 {{vdd}} 5m
.save v(og) i(Eov){' i(Eoz)' if z else ''}
"""
    raw = run.ngspice(run.deck("pump_idle", body))
    vecs = ["og", "i(eov)"] + (["i(eoz)"] if z else [])
    d = np.array([[float(x) for x in l.split()] for l in run.blumeas("sweep", raw, *vecs)[1]])
    if d.ndim != 2 or d.shape[1] != len(vecs) or len(d) < 100:
        raise BenchError("idle pump sweep: columns or points missing")
    iz = d[:, 2] if z else np.zeros(len(d))
    return [(v, float(np.interp(v, d[:, 0], d[:, 1])), float(np.interp(v, d[:, 0], iz))) for v in levels]


def step_tables(run, out, log=None):
    """Bench agree's tables of the corner into out (model/README.md, the step's tables); returns the part
    times (wall s, ngspice cpu s) and blocks.csv's rows."""
    import cp_charge
    import dzd_deadzone
    import window as win
    os.makedirs(out, exist_ok=True)
    times, lap = ch.lap_timer(log)

    n = loop.N_OF_CORNER[run.corner]
    v, cur, vmid, _, hold_ohm, i_off = ch.pump_table(run, out)
    lo, hi = (float(x) for x in win.window_from(v, cur))
    if not (0.0 <= lo < hi <= run.vdd):
        raise BenchError(f"control window {lo:.3f}..{hi:.3f} V is not inside 0..vdd")
    lap("pump_window")
    st = loop.lean_search_state(run, n, pump=(v, cur, vmid, hold_ohm))
    band, pw = st["band"], st["pw"]
    lap("search")
    curve = ring_band(run, band, lo, hi)
    with open(os.path.join(out, "ring.csv"), "w") as f:
        f.write("band,vctl_v,freq_hz\n")
        for vv, fr in curve:
            f.write(f"{band},{vv:.6f},{fr:.6e}\n")
    vctl = ch.band_vctl({band: curve}, band, n * ch.F_REF, run.vdd)
    lap("ring")
    pre = ch.detector_prerun(run, band, vctl, n * ch.F_REF)
    det, rows1, rows2 = ch.detector_at(run, curve, lo, hi, i_off, n, band, pw, vctl, pre, log,
                                       codes=(ch.REF_CODE, pw))
    ch.write_detector(out, rows1, rows2)
    lap("detector")
    div = ch.divider_from(ch.divider_measure_replay(run, band, vctl, pre), pre, det["lock_phase_rad"])
    lap("divider")
    # the locked loop's window is the wide one, the up side's for both (model/loop.cpp)
    dz = dzd_deadzone.measure(run, log, chains=("wide_up",))
    dz.pop("dz_points")
    dz["r2_delay_s"] = ch.r2_delay(run)
    lap("deadzone")
    idle = idle_pump(run, cp_charge.levels(lo, hi))
    with open(os.path.join(out, "pumpidle.csv"), "w") as f:
        f.write("vctl_v,i_idle_v_a,i_idle_z_a\n")
        for row in idle:
            f.write("%.4f,%.5e,%.5e\n" % row)
    lap("pump_idle")
    rz, cz, cp, _ = ch.filter_values(run)
    rows = {"corner": run.corner, "vdd_v": run.vdd, "temp_c": run.temp, "f_ref_hz": ch.F_REF,
            "rz_ohm": rz, "cz_f": cz, "cp_f": cp, "vmid_v": vmid, "vctl_lo_v": lo, "vctl_hi_v": hi,
            "hold_ohm": hold_ohm, "dz_wide_s": dz["dz_wide_s"], "r2_delay_s": dz["r2_delay_s"],
            "div_delay_s": div["div_delay_s"], "div_first_edges": div["div_first_edges"],
            "div_first_extra_s": div["div_first_extra_s"], "step_band": band, "step_pw": pw,
            "step_n": n, "search_vctl_v": st["vctl"], "search_kv_hz_v": st["kv"]}
    for d in (div, dz, det):
        for k, val in d.items():
            rows.setdefault(k, val)
    ch.write_blocks(out, rows)
    return times, rows
