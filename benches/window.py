"""The control window at a corner (specification, fmin_ghz): the range of vctl over which the gm cell and
the charge pump keep their output current within 10 % of its value at mid-window; and vmid beside it
(design review H16: vmid inside the window, near its middle).

One DC sweep of vctl from 0 to vdd drives three copies from the corner's bias block: the gm cell with pul
high and a 20 mV differential input about vdd/2 (the sampled inverter outputs near lock), the pump with upg
high, and the pump with dng high. The pump's junction output z follows the same sweep (z sits at vctl in
steady state), so five currents count: gm, up and dn into vctl, up and dn into z. Mid-window is found by
iteration: start at 0.35 V, take the widest interval around it where all five currents stay within 10 %,
move the middle to that interval's centre, and repeat until it stands still. vmid is the bias block's output
in the same sweep (it does not depend on vctl: the median over the sweep).
"""
import numpy as np

from spice import BenchError

TOL = 0.10
V_START = 0.35


def sweep(run):
    """One DC sweep: gm cell, pump up and pump down (vctl and junction outputs), all at the swept vctl;
    returns (v, currents, vmid)."""
    body = """
Vdd vdd 0 {vdd}
Xb vdd 0 vdd ib_gm ib_cp vmid bias
Vsp sp 0 {vdd/2 + 0.01}
Vsn sn 0 {vdd/2 - 0.01}
Vpul pul 0 {vdd}
Vlo lo 0 0
Xg vdd 0 sp sn pul ib_gm og gmcell
Xu vdd 0 vdd lo ib_cp ou ouz cp
Xd vdd 0 lo vdd ib_cp od odz cp
Vog og 0 0.35
Eou ou 0 og 0 1
Eod od 0 og 0 1
Eouz ouz 0 og 0 1
Eodz odz 0 og 0 1
.dc Vog 0 {vdd} 5m
.save v(og) i(Vog) i(Eou) i(Eod) i(Eouz) i(Eodz) v(vmid)
"""
    raw = run.ngspice(run.deck("window", body))
    cols = run.blumeas("sweep", raw, "og", "i(vog)", "i(eou)", "i(eod)", "i(eouz)", "i(eodz)", "vmid")[1]
    data = np.array([[float(x) for x in line.split()] for line in cols])
    if data.ndim != 2 or data.shape[1] != 7:
        raise BenchError("window sweep: the raw file lacks a current or vmid")
    return data[:, 0], [data[:, k] for k in range(1, 6)], float(np.median(data[:, 6]))


def window_from(v, currents, start=V_START):
    """Widest interval about the middle where every |I| stays within TOL of its value there."""
    mid = start
    for _ in range(20):
        i0 = int(np.argmin(abs(v - mid)))
        ok = np.ones_like(v, dtype=bool)
        for c in currents:
            ref = c[i0]
            if ref == 0:
                raise BenchError("a window current is zero at mid-window")
            ok &= abs(c - ref) <= TOL * abs(ref)
        lo = i0
        while lo > 0 and ok[lo - 1]:
            lo -= 1
        hi = i0
        while hi < len(v) - 1 and ok[hi + 1]:
            hi += 1
        new_mid = 0.5 * (v[lo] + v[hi])
        if abs(new_mid - mid) < 2e-3:
            return v[lo], v[hi]
        mid = new_mid
    return v[lo], v[hi]


def vmid_position(vmid, lo, hi):
    """Where vmid lies in the window: 0 at its bottom, 0.5 in the middle, 1 at its top (outside: < 0 or > 1)."""
    if not all(np.isfinite([vmid, lo, hi])):
        raise BenchError("vmid or the window is not a number")
    if hi <= lo:
        raise BenchError(f"empty control window {lo:.3f}..{hi:.3f} V")
    return (vmid - lo) / (hi - lo)


def control_window(run):
    """(lo, hi, vmid) in volts at the run's corner, measured from the gm cell, the pump and the bias."""
    v, currents, vmid = sweep(run)
    lo, hi = window_from(v, currents)
    if hi - lo <= 0.0:
        raise BenchError("empty control window")
    if not (0.0 < vmid < run.vdd):
        raise BenchError(f"vmid {vmid:.4f} V is not inside 0..vdd")
    return float(lo), float(hi), vmid
