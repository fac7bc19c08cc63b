#!/usr/bin/env python3
"""Oscillator bench (specification: fmin_ghz, fmax_ghz, overlap_pct; design review R2, R3, R7).

The ring with its six tap loads (one nfin=2 lvt inverter on each tap, on their own supply) runs one
transient per band, with no initial condition. vctl is stepped through a list of levels and held at each;
the frequency at each level is the least-squares edge rate of the differential tap p3 - n3 over the last
part of the hold, from meas/blumeas.

Levels, in time order: mid-window (start-up, longer hold), seven window points lo, lo + 0.1 w, lo + 0.3 w,
mid, hi - 0.3 w, hi - 0.1 w, hi (w = hi - lo), then vdd, 6 vdd/7, ..., 0 for the model's f(band, vctl)
(R3), where a level without three rising edges records 0 (the ring stopped). The central 80 % thus holds
four slopes: with only lo + 0.1 w, mid and hi - 0.1 w, the two halves of the tuning curve's S shape
average out and the spread reads about ten times too small.

Figures: fmin_ghz (band 0 at lo), fmax_ghz (band 15 at hi), overlap_pct (least over adjacent band pairs
whose ranges reach into 4.0-5.0 GHz of 100 (f_max(b) - f_min(b+1)) / (f_mid(b+1) - f_mid(b))),
vctl_lo_v, vctl_hi_v, kv_bNN_ghz_v (slope from lo + 0.1 w to hi - 0.1 w), kv_spread_pct (worst deviation
of the four local slopes inside the central 80 % from that slope, over the bands), ring_power_mw (ring
supply, band 8, mid-window), runtime_s. Writes vco_curves.csv (band, vctl_v, freq_hz) in its folder.

Run by hand: python3 benches/vco.py --corner tt --temp 25 --dir /tmp/ring-work/x
The window comes from benches/window.py (gm cell, pump, bias of the same corner); by hand only, the
environment variables VCTL_LO and VCTL_HI, when both are set, replace it and the bench says so.
"""
import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError, figure  # noqa: E402

BANDS = 16
T_START = 3.0e-9      # first hold at mid-window: start-up from the operating point, no .ic
T_HOLD = 2.0e-9       # every later hold
T_MEAS = 1.5e-9       # measured part at the end of each hold (>= 3 periods at 2 GHz)
T_RAMP = 20e-12       # vctl step edge
TSTEP_MAX = 4e-12     # 50 points a cycle at 5 GHz (R8)
N_SWEEP = 8           # 0 .. vdd in 7 steps for the model (R3)
BAND_LO, BAND_HI = 4.0e9, 5.0e9
TAPS = ["p1", "n1", "p2", "n2", "p3", "n3"]


def window(run):
    """(lo, hi) of vctl, and where it came from."""
    lo_env, hi_env = os.environ.get("VCTL_LO"), os.environ.get("VCTL_HI")
    if not os.environ.get("SIGNOFF_HEADER") and lo_env is not None and hi_env is not None:
        return float(lo_env), float(hi_env), "environment VCTL_LO, VCTL_HI"
    import window as win
    lo, hi = win.control_window(run)
    return lo, hi, "benches/window.py"


def levels(lo, hi, vdd):
    """vctl levels in time order with their hold starts; the kinds say which figure each one feeds."""
    w = hi - lo
    win_pts = [lo, lo + 0.1 * w, lo + 0.3 * w, 0.5 * (lo + hi), hi - 0.3 * w, hi - 0.1 * w, hi]
    sweep = [vdd * k / (N_SWEEP - 1) for k in range(N_SWEEP - 1, -1, -1)]
    lv = [("start", 0.5 * (lo + hi))] + [("win", v) for v in win_pts] + [("sweep", v) for v in sweep]
    out, t = [], 0.0
    for i, (kind, v) in enumerate(lv):
        hold = T_START if i == 0 else T_HOLD
        out.append((kind, v, t, t + hold))
        t += hold
    return out


def deck_body(band, lv):
    bits = [(band >> i) & 1 for i in range(4)]
    pwl = []
    for i, (_, v, t0, t1) in enumerate(lv):
        pwl.append(f"{t0 + (T_RAMP if i else 0.0):.6e} {v:.6f}")
        pwl.append(f"{t1:.6e} {v:.6f}")
    lines = [f"* band {band}: b3..b0 = {bits[3]}{bits[2]}{bits[1]}{bits[0]}",
             "Vring vdd 0 {vdd}",
             "Vld vld 0 {vdd}",
             "Vctl vctl 0 pwl(" + " ".join(pwl) + ")"]
    lines += [f"Vb{i} b{i} 0 {{{bits[i]}*vdd}}" for i in range(4)]
    lines.append("Xr vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring")
    for n in TAPS:  # the tap-loading rule: one nfin=2 lvt inverter on every tap, on its own supply
        lines.append(f"Nlp_{n} l_{n} {n} vld vld pmos_lvt l=20n nfin=2")
        lines.append(f"Nln_{n} l_{n} {n} 0 0 nmos_lvt l=20n nfin=2")
        lines.append(f"Cw_l_{n} l_{n} 0 {{cwire}}")
    lines.append("Bpd pd 0 V=v(p3)-v(n3)")
    lines.append(".options method=trap")
    lines.append(f".tran 1p {lv[-1][3]:.6e} 0 {TSTEP_MAX:.1e}")
    lines.append(".save v(pd) i(Vring)")
    return "\n".join(lines) + "\n"


def measure_band(run, band, lv):
    raw = run.ngspice(run.deck(f"vco_b{band:02d}", deck_body(band, lv)))
    freqs = []
    for kind, v, t0, t1 in lv:
        m0 = t1 - T_MEAS
        if kind == "sweep":
            n_edges = len(run.edges(raw, "pd", 0.0, "rise", m0, t1))
            if n_edges < 3:
                freqs.append(0.0)
                continue
        f = run.blumeas("freq", raw, "pd", 0.0, m0, t1)[0].get("freq_hz")
        if f is None or not np.isfinite(f) or f <= 0:
            raise BenchError(f"band {band}, vctl {v:.3f} V: no frequency measured")
        freqs.append(f)
    if freqs[0] <= 0:
        raise BenchError(f"band {band}: the ring did not start by itself")
    power = None
    if band == 8:
        _, v, t0, t1 = [x for x in lv if x[0] == "win"][3]
        i_avg = run.blumeas("avg", raw, "i(vring)", t1 - T_MEAS, t1)[0].get("avg")
        if i_avg is None or not np.isfinite(i_avg):
            raise BenchError("ring supply current not measured")
        power = -i_avg * run.vdd
    return freqs, power


def bench():
    by_env = (not os.environ.get("SIGNOFF_HEADER") and os.environ.get("VCTL_LO") is not None
              and os.environ.get("VCTL_HI") is not None)
    # by hand, the netlist holds the ring, and the window's blocks unless the window comes from the environment
    run = spice.Run("vco", cells=["ring"] if by_env else ["ring", "bias", "gmcell", "cp"])
    lo, hi, src = window(run)
    if not (0.0 <= lo < hi <= run.vdd):
        raise BenchError(f"control window {lo:.3f}..{hi:.3f} V is not inside 0..vdd")
    print(f"# vco: {run.corner} {run.temp:g} C, control window from {src}", flush=True)
    lv = levels(lo, hi, run.vdd)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futs = {pool.submit(measure_band, run, b, lv): b for b in range(BANDS)}
        for fu in concurrent.futures.as_completed(futs):
            results[futs[fu]] = fu.result()

    win_idx = [i for i, x in enumerate(lv) if x[0] == "win"]
    vwin = np.array([lv[i][1] for i in win_idx])
    fwin = np.array([[results[b][0][i] for i in win_idx] for b in range(BANDS)])  # [band, point]

    with open(run.path("vco_curves.csv"), "w") as f:
        f.write("band,vctl_v,freq_hz\n")
        for b in range(BANDS):
            pts = sorted((lv[i][1], results[b][0][i]) for i in range(1, len(lv)))
            for v, fr in pts:
                f.write(f"{b},{v:.6f},{fr:.6e}\n")

    f_lo, f_mid, f_hi = fwin[:, 0], fwin[:, 3], fwin[:, 6]
    faults = []
    for b in range(BANDS - 1):
        if f_mid[b + 1] <= f_mid[b]:
            faults.append(f"bands {b} and {b + 1} are not monotonic at mid-window "
                          f"({f_mid[b] / 1e9:.4f}, {f_mid[b + 1] / 1e9:.4f} GHz)")
    overlaps = []
    for b in range(BANDS - 1):
        reach = [(f_lo[k] <= BAND_HI and f_hi[k] >= BAND_LO) for k in (b, b + 1)]
        if any(reach) and f_mid[b + 1] > f_mid[b]:
            overlaps.append(100.0 * (f_hi[b] - f_lo[b + 1]) / (f_mid[b + 1] - f_mid[b]))
    if not overlaps:
        # the figure is undefined, not failed to measure: it stays unprinted, so row band_overlap reads
        # "not measured" at this corner, while fmin_ghz and fmax_ghz (which show why) are printed
        print(f"note: overlap_pct undefined: no adjacent band pair reaches into 4.0-5.0 GHz (bands span "
              f"{f_lo[0] / 1e9:.3f} to {f_hi[-1] / 1e9:.3f} GHz)", file=sys.stderr)

    w = hi - lo
    kv = (fwin[:, 5] - fwin[:, 1]) / (0.8 * w)
    local = [(fwin[:, k + 1] - fwin[:, k]) / (vwin[k + 1] - vwin[k]) for k in range(1, 5)]
    if np.any(kv <= 0):
        faults.append("a band's K_v is not positive")
        spread = None
    else:
        spread = 100.0 * max(np.max(abs(s - kv) / kv) for s in local)

    # every figure that could be measured is printed; a missing one fails the run after them
    figure("fmin_ghz", f_lo[0] / 1e9)
    figure("fmax_ghz", f_hi[BANDS - 1] / 1e9)
    if overlaps and not faults:
        figure("overlap_pct", min(overlaps))
    figure("vctl_lo_v", lo)
    figure("vctl_hi_v", hi)
    for b in range(BANDS):
        figure(f"kv_b{b:02d}_ghz_v", kv[b] / 1e9)
    if spread is not None:
        figure("kv_spread_pct", spread)
    figure("ring_power_mw", results[8][1] * 1e3)
    figure("runtime_s", run.runtime(), "%.1f")
    if faults:
        raise BenchError("; ".join(faults))


if __name__ == "__main__":
    spice.main(bench)
