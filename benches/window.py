"""The control window at a corner (specification, fmin_ghz): the range of vctl over which the gm cell and
the charge pump keep their output current within 10 % of its value at mid-window.

One DC sweep of vctl from 0 to vdd drives three copies from the corner's bias block: the gm cell with pul
high and a 20 mV differential input about vdd/2 (the sampled inverter outputs near lock), the pump with upg
high, and the pump with dng high. The pump's junction output z follows the same sweep (z sits at vctl in
steady state), so five currents count: gm, up and dn into vctl, up and dn into z. Mid-window is found by
iteration: start at 0.35 V, take the widest interval around it where all five currents stay within 10 %,
move the middle to that interval's centre, and repeat until it stands still.
"""
import numpy as np

from spice import BenchError

TOL = 0.10
V_START = 0.35


def sweep(run):
    """One DC sweep: gm cell, pump up and pump down (vctl and junction outputs), all at the swept vctl."""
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
.save v(og) i(Vog) i(Eou) i(Eod) i(Eouz) i(Eodz)
"""
    raw = run.ngspice(run.deck("window", body))
    cols = run.blumeas("sweep", raw, "og", "i(vog)", "i(eou)", "i(eod)", "i(eouz)", "i(eodz)")[1]
    data = np.array([[float(x) for x in line.split()] for line in cols])
    if data.ndim != 2 or data.shape[1] != 6:
        raise BenchError("window sweep: the raw file lacks a current")
    return data[:, 0], [data[:, k] for k in range(1, 6)]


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


def control_window(run):
    """(lo, hi) in volts at the run's corner, measured from the gm cell, the pump and the bias."""
    v, currents = sweep(run)
    lo, hi = window_from(v, currents)
    if hi - lo <= 0.0:
        raise BenchError("empty control window")
    return float(lo), float(hi)
