#!/usr/bin/env python3
"""Oscillator bench (specification: fmin_ghz, fmax_ghz, overlap_pct; design review R2, R3, R7, S3).

The ring with its six tap loads (one nfin=2 lvt inverter on each tap, on their own supply) runs one
transient per band, one ngspice at a time, from p1 high and n1 low (the rails' mismatch in silicon breaks
their tie; identical rails in a simulator lock in antiphase only by numerical noise, after up to 1.5 ns).
vctl is stepped through a list of levels and held at each; the frequency at each level is the mean period
between every other zero crossing (rising and falling) of the differential tap p3 - n3 over the last part
of the hold, from meas/blumeas. A level whose periods differ by more than 2 % fails the run.

Levels, in time order: mid-window (start-up, not measured); the points of 0, vdd/7, ..., vdd below the
window, downwards; seven window points lo, lo + 0.1 w, lo + 0.3 w, mid, hi - 0.3 w, hi - 0.1 w, hi
(w = hi - lo); the points of 0, vdd/7, ..., vdd above the window, upwards. The points outside the window
give the model's f(band, vctl) from 0 to vdd (R3); a level there with fewer than three crossings records
0 (the ring stopped). Band 0's holds are fixed; every later band measures, after 0.3 ns of settling, 1.7
periods of the band below it at that band's slowest level (bands rise in frequency), so that each level
shows at least three crossings. The central 80 % holds four slopes: with only lo + 0.1 w, mid and
hi - 0.1 w, the two halves of an S-shaped tuning curve average out and the spread reads far too small.

Figures: fmin_ghz (band 0 at lo), fmax_ghz (band 15 at hi), overlap_pct (least over adjacent band pairs
whose ranges reach into 4.0-5.0 GHz of 100 (f_max(b) - f_min(b+1)) / (f_mid(b+1) - f_mid(b)); a pair that
runs backwards counts wherever it lies, with its negative step, so the figure reads negative),
vctl_lo_v, vctl_hi_v, vmid_v (the bias block's vmid, from the same sweep as the window) and vmid_pos (its
place in the window: 0 at the bottom, 0.5 in the middle, 1 at the top; design review H16), kv_bNN_ghz_v
(slope from lo + 0.1 w to hi - 0.1 w), kv_spread_pct (worst deviation of the four local slopes inside the
central 80 % from that slope, over the bands), ring_power_mw, tap_lo_v
and tap_hi_v (ring supply, and the swing of tap p1, at band 8, mid-window), target_b0_lo_ghz and target_b15_hi_ghz (the typical sizing targets of
architecture section 4, printed beside fmin_ghz and fmax_ghz; constants, not measurements), runtime_s.
Writes vco_curves.csv (band, vctl_v, freq_hz) and vco_bands.csv (band, f_lo, f_mid, f_hi in Hz at the
window's bottom, middle and top) in its folder.

Run by hand: python3 benches/vco.py --corner tt --temp 0 --dir /tmp/ring-work/tt0
The window and vmid come from benches/window.py (gm cell, pump, bias of the same corner); by hand only, the
environment variables VCTL_LO and VCTL_HI, when both are set, replace the window and the bench says so
(vmid is then not measured and not printed).

Band drift margin (S3), from two runs of one corner at 0 and 105 C:
    python3 benches/vco.py --s3 RUN_DIR_0C RUN_DIR_105C
Each band b is held at both temperature ends (each end with its own window); its step is the mean
distance of its middle to its neighbours' middles (middles averaged over the two ends). Locked at one end
anywhere within half a step of its middle there, the band must still reach that frequency at the other
end: above (its top there at least the lock-end middle plus half a step) and below (its bottom there at
most the lock-end middle less half a step). That is each side's reach against half a step plus the drift,
whichever way the drift goes. Prints the four margins of every band in % of f and the worst.
"""
import csv
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError, figure  # noqa: E402

BANDS = 16
T_START = 1.5e-9      # first hold at mid-window: start-up from p1 high and n1 low; not measured
T_SETTLE = 0.3e-9     # unmeasured start of each later hold; the tail settles to 0.1 % at mid-window
T_WIN0 = 1.6e-9       # band 0's window holds: three crossings down to 1.15 GHz
T_SWEEP0 = 1.8e-9     # band 0's sweep holds: three crossings down to 1.0 GHz
N_PERIODS = 1.7       # later bands: each hold measures 1.7 periods of the previous band's slowest level
T_MEAS_MIN = 0.45e-9  # and never less than this
T_RAMP = 20e-12       # vctl step edge
TSTEP_MAX = 4e-12     # 50 points a cycle at 5 GHz (R8)
IRREGULAR = 0.02      # a measured level whose periods differ by more than this has not settled
N_SWEEP = 8           # 0 .. vdd in 7 steps for the model (R3)
SWEEP_GAP = 0.02      # a sweep level this close to the window adds nothing to its points
BAND_LO, BAND_HI = 4.0e9, 5.0e9
TARGET_B0_LO, TARGET_B15_HI = 2.57, 7.85   # GHz at typical: architecture section 4 (3.9/1.52, 5.1/0.65)
TAPS = ["p1", "n1", "p2", "n2", "p3", "n3"]
TAPLOAD = os.path.join(spice.ROOT, "benches", "tapload.sp")


def window(run):
    """(lo, hi) of vctl, vmid (None when the window is given by hand), and where they came from."""
    lo_env, hi_env = os.environ.get("VCTL_LO"), os.environ.get("VCTL_HI")
    if not os.environ.get("SIGNOFF_HEADER") and lo_env is not None and hi_env is not None:
        return float(lo_env), float(hi_env), None, "environment VCTL_LO, VCTL_HI"
    import window as win
    lo, hi, vmid = win.control_window(run)
    return lo, hi, vmid, "benches/window.py"


def levels(lo, hi, vdd, t_win, t_sweep):
    """vctl levels in time order with their hold starts; the kinds say which figure each one feeds."""
    w = hi - lo
    win_pts = [lo, lo + 0.1 * w, lo + 0.3 * w, 0.5 * (lo + hi), hi - 0.3 * w, hi - 0.1 * w, hi]
    sweep = [vdd * k / (N_SWEEP - 1) for k in range(N_SWEEP)]
    below = [v for v in reversed(sweep) if v < lo - SWEEP_GAP]
    above = [v for v in sweep if v > hi + SWEEP_GAP]
    # the order keeps every step short, so the tail settles within T_SETTLE
    lv = ([("start", 0.5 * (lo + hi))] + [("sweep", v) for v in below] + [("win", v) for v in win_pts]
          + [("sweep", v) for v in above])
    out, t = [], 0.0
    for i, (kind, v) in enumerate(lv):
        hold = {"start": T_START, "win": t_win, "sweep": t_sweep}[kind]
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
             f".include {TAPLOAD}",
             "Vring vdd 0 {vdd}",
             "Vld vld 0 {vdd}",
             "Vctl vctl 0 pwl(" + " ".join(pwl) + ")"]
    lines += [f"Vb{i} b{i} 0 {{{bits[i]}*vdd}}" for i in range(4)]
    lines.append("Xr vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring")
    for n in TAPS:  # the tap-loading rule: one nfin=2 lvt inverter on every tap, on its own supply
        lines.append(f"Xl_{n} vld 0 {n} l_{n} tapload")
    lines.append("Bpd pd 0 V=v(p3)-v(n3)")
    # identical rails start in phase from the operating point and lock in antiphase only as numerical noise
    # grows (up to 1.5 ns seen); this start stands in for the mismatch that breaks the tie in silicon
    lines.append(".ic v(p1)={vdd} v(n1)=0")
    lines.append(".options method=trap")
    lines.append(f".tran 1p {lv[-1][3]:.6e} 0 {TSTEP_MAX:.1e}")
    lines.append(".save v(pd) v(p1) i(Vring)")
    return "\n".join(lines) + "\n"


def crossings(run, raw, t0, t1):
    """Zero crossings of p3 - n3 in (t0, t1), rising and falling, in time order."""
    return sorted(run.edges(raw, "pd", 0.0, "rise", t0, t1) + run.edges(raw, "pd", 0.0, "fall", t0, t1))


def freq_of(ts):
    """Frequency from crossings: the mean of t[i+2] - t[i] is one period whatever the duty cycle."""
    return 1.0 / float(np.mean([ts[i + 2] - ts[i] for i in range(len(ts) - 2)]))


def measure_band(run, band, lv):
    t_end = float(f"{lv[-1][3]:.6e}")   # as the deck writes it
    raw = run.ngspice(run.deck(f"vco_b{band:02d}", deck_body(band, lv)), t_end)
    freqs = []
    for kind, v, t0, t1 in lv:
        # the last point of the run is its end: stop a picosecond short so the window lies inside it
        ts = crossings(run, raw, t0 + T_SETTLE, min(t1, t_end - 1e-12))
        if len(ts) < 3:
            if kind == "sweep":
                freqs.append(0.0)
                continue
            if kind == "start":
                raise BenchError(f"band {band}: the ring did not start by itself")
            raise BenchError(f"band {band}, vctl {v:.3f} V: fewer than three crossings, no frequency")
        per = [ts[i + 2] - ts[i] for i in range(len(ts) - 2)]
        if kind != "start" and max(per) - min(per) > IRREGULAR * np.mean(per):
            raise BenchError(f"band {band}, vctl {v:.3f} V: periods vary by "
                             f"{100 * (max(per) - min(per)) / np.mean(per):.1f} %, the ring has not settled")
        freqs.append(freq_of(ts))
    extra = None
    if band == 8:
        _, v, t0, t1 = [x for x in lv if x[0] == "win"][3]
        i_avg = run.blumeas("avg", raw, "i(vring)", t0 + T_SETTLE, t1)[0].get("avg")
        if i_avg is None or not np.isfinite(i_avg):
            raise BenchError("ring supply current not measured")
        tap = [float(l.split()[1]) for l in run.blumeas("table", raw, "p1")[1]
               if l.strip() and l.split()[0][0].isdigit() and t0 + T_SETTLE <= float(l.split()[0]) <= t1]
        if len(tap) < 10:
            raise BenchError("tap p1 not read")
        extra = (-i_avg * run.vdd, min(tap), max(tap))
    return freqs, extra


def bench():
    by_env = (not os.environ.get("SIGNOFF_HEADER") and os.environ.get("VCTL_LO") is not None
              and os.environ.get("VCTL_HI") is not None)
    # by hand, the netlist holds the ring, and the window's blocks unless the environment gives the window
    run = spice.Run("vco", cells=["ring"] if by_env else ["ring", "bias", "gmcell", "cp"])
    lo, hi, vmid, src = window(run)
    if not (0.0 <= lo < hi <= run.vdd):
        raise BenchError(f"control window {lo:.3f}..{hi:.3f} V is not inside 0..vdd")
    print(f"# vco: {run.corner} {run.temp:g} C, control window from {src}", flush=True)
    # one ngspice at a time: signoff already spreads benches and corners over the cores (F7). Bands rise in
    # frequency, so each band's holds are sized from the slowest level of the band below it (run time).
    results, lvs = {}, {}
    t_win, t_sweep = T_WIN0, T_SWEEP0
    for b in range(BANDS):
        lvs[b] = levels(lo, hi, run.vdd, t_win, t_sweep)
        results[b] = measure_band(run, b, lvs[b])
        f_slow = min(f for f in results[b][0] if f > 0)
        t_win = t_sweep = round((T_SETTLE + max(T_MEAS_MIN, N_PERIODS / f_slow)) * 1e12) * 1e-12
    lv = lvs[0]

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
    with open(run.path("vco_bands.csv"), "w") as f:
        f.write("band,vctl_lo_v,vctl_hi_v,f_lo_hz,f_mid_hz,f_hi_hz\n")
        for b in range(BANDS):
            f.write(f"{b},{lo:.6f},{hi:.6f},{f_lo[b]:.6e},{f_mid[b]:.6e},{f_hi[b]:.6e}\n")
    faults = []
    overlaps = []
    for b in range(BANDS - 1):
        reach = [(f_lo[k] <= BAND_HI and f_hi[k] >= BAND_LO) for k in (b, b + 1)]
        if f_mid[b + 1] <= f_mid[b]:
            # the figure assumes that bands rise with the code: a pair that does not, anywhere, counts with
            # its negative step (a negative overlap), or fails the run if it has no step at all
            print(f"note: bands {b} and {b + 1} run backwards at mid-window "
                  f"({f_mid[b] / 1e9:.4f}, {f_mid[b + 1] / 1e9:.4f} GHz)", file=sys.stderr)
            if f_mid[b + 1] == f_mid[b]:
                faults.append(f"bands {b} and {b + 1} run at the same frequency at mid-window")
            else:
                overlaps.append(100.0 * (f_hi[b] - f_lo[b + 1]) / (f_mid[b + 1] - f_mid[b]))
        elif any(reach):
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
    figure("target_b0_lo_ghz", TARGET_B0_LO, "%.2f")
    figure("fmax_ghz", f_hi[BANDS - 1] / 1e9)
    figure("target_b15_hi_ghz", TARGET_B15_HI, "%.2f")
    if overlaps:
        figure("overlap_pct", min(overlaps))
    figure("vctl_lo_v", lo)
    figure("vctl_hi_v", hi)
    if vmid is not None:
        import window as win
        pos = win.vmid_position(vmid, lo, hi)
        figure("vmid_v", vmid)
        figure("vmid_pos", pos, "%.3f")
        if not 0.0 <= pos <= 1.0:
            print(f"note: vmid {vmid:.4f} V lies outside the control window {lo:.3f}..{hi:.3f} V",
                  file=sys.stderr)
    for b in range(BANDS):
        figure(f"kv_b{b:02d}_ghz_v", kv[b] / 1e9)
    if spread is not None:
        figure("kv_spread_pct", spread)
    figure("ring_power_mw", results[8][1][0] * 1e3)
    figure("tap_lo_v", results[8][1][1])
    figure("tap_hi_v", results[8][1][2])
    figure("runtime_s", run.runtime(), "%.1f")
    if faults:
        raise BenchError("; ".join(faults))


def read_bands(folder):
    path = os.path.join(folder, "vco_bands.csv")
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing: run the vco bench into {folder} first")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if [int(r["band"]) for r in rows] != list(range(BANDS)):
        raise BenchError(f"{path} does not hold bands 0..{BANDS - 1}")
    return {k: np.array([float(r[k]) for r in rows]) for k in ("f_lo_hz", "f_mid_hz", "f_hi_hz")}


def s3(cold_dir, hot_dir):
    """S3 margins from a 0 C and a 105 C run of the same corner; exits non-zero if any is negative."""
    ends = {"0 C": read_bands(cold_dir), "105 C": read_bands(hot_dir)}
    mid = 0.5 * (ends["0 C"]["f_mid_hz"] + ends["105 C"]["f_mid_hz"])
    step = np.empty(BANDS)
    for b in range(BANDS):
        nb = [k for k in (b - 1, b + 1) if 0 <= k < BANDS]
        step[b] = np.mean([abs(mid[k] - mid[b]) for k in nb])
    print("| band | step (%) | drift 0 -> 105 C (%) | locked cold, hot: up (%) | down (%) "
          "| locked hot, cold: up (%) | down (%) |")
    print("|---|---|---|---|---|---|---|")
    worst = None
    for b in range(BANDS):
        cells = []
        for lock, other in (("0 C", "105 C"), ("105 C", "0 C")):
            m_lock, e = ends[lock]["f_mid_hz"][b], ends[other]
            up = e["f_hi_hz"][b] - (m_lock + 0.5 * step[b])      # the other end still reaches above
            down = (m_lock - 0.5 * step[b]) - e["f_lo_hz"][b]    # and below the band's share at lock
            for side, m in (("up", up), ("down", down)):
                cells.append(100 * m / mid[b])
                if worst is None or m / mid[b] < worst[0]:
                    worst = (m / mid[b], b, f"locked at {lock}, then {other}, {side}")
        drift = (ends["105 C"]["f_mid_hz"][b] - ends["0 C"]["f_mid_hz"][b]) / ends["0 C"]["f_mid_hz"][b]
        print(f"| {b} | {100 * step[b] / mid[b]:.1f} | {100 * drift:+.1f} | "
              + " | ".join(f"{c:+.1f}" for c in cells) + " |")
    figure("s3_worst_margin_pct", 100 * worst[0], "%.2f")
    print(f"# worst: band {worst[1]}, {worst[2]}")
    if worst[0] < 0:
        raise BenchError(f"S3: band {worst[1]} misses by {-100 * worst[0]:.2f} % of f ({worst[2]})")


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--s3":
        if len(sys.argv) != 4:
            raise SystemExit("usage: vco.py --s3 RUN_DIR_0C RUN_DIR_105C")
        spice.main(lambda: s3(sys.argv[2], sys.argv[3]))
    else:
        spice.main(bench)
