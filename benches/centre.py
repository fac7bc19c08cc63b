#!/usr/bin/env python3
"""Review H10: the narrow window's centre against the sampler's lock point at 4.0 and 5.0 GHz, one corner.

The FLL aligns r2's rise with div_out's, so the window's centre sits div_delay - r2_delay from the lock
point, where both delays are those of the model's tables (benches/characterise.py): r2_delay_s from ref's
rise at the IP pin (behind the bench's reference driver) to r2's rise, with a pfd input on r2; div_delay_s
from the ring edge that clocks div_out's rise (the instant the ring passes its lock phase) to that rise,
with a pfd input and 1 fF on div_out. The ring runs at 4.0 and 5.0 GHz (N = 16, 20; within 1 %, its
frequency measured in the pre-run), band and vctl from this corner's ring table; its lock phase is the
detector pre-run's estimate (within about 0.03 rad of the full detector table's, under 1 ps). Prints both delays, the offset and T_vco/8; the offset is met when
|div_delay - r2_delay| <= T_vco/8. Every figure comes from this corner's transistors.

By hand: python3 benches/centre.py --corner tt [--dir DIR]   (about 8 minutes of one core)
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise as ch  # noqa: E402
import window as win  # noqa: E402
from spice import BenchError, Run, figure, main  # noqa: E402

TARGETS = [("4g", 4.0e9), ("5g", 5.0e9)]
F_TOL = 0.01            # the ring must run within 1 % of the target, else the bench misses its set-up aim


def centre_offset(div_delay_s, r2_delay_s, f_hz):
    """(offset_s, tvco8_s, within): the window centre's offset from the lock point, T_vco/8, and whether
    |offset| <= T_vco/8. A positive offset is div_out later than r2."""
    for x in (div_delay_s, r2_delay_s, f_hz):
        if not isinstance(x, (int, float)) or not math.isfinite(x):
            raise BenchError(f"centre offset: {x!r} is no figure")
    if f_hz <= 0:
        raise BenchError(f"centre offset: frequency {f_hz} <= 0")
    off = div_delay_s - r2_delay_s
    t8 = 1.0 / f_hz / 8.0
    return off, t8, abs(off) <= t8


def ring_frequency(cross):
    """The ring's frequency from its rising crossings after its start-up (a straight-line fit)."""
    c = np.asarray(cross, dtype=float)
    c = c[c > ch.RING_SETTLED]
    if len(c) < 10:
        raise BenchError(f"centre: {len(c)} ring crossings after {ch.RING_SETTLED * 1e9:.1f} ns")
    return 1.0 / float(np.polyfit(np.arange(len(c)), c, 1)[0])


def bench():
    run = Run("centre")
    out = run.path("tables")
    os.makedirs(out, exist_ok=True)
    v, cur, _vmid, _pump, _hold, _ioff = ch.pump_table(run, out)
    lo, hi = (float(x) for x in win.window_from(v, cur))
    rtab, _ = ch.ring_table(run, lo, hi, out)
    r2 = ch.r2_delay(run)
    figure("centre_r2_delay_ps", r2 * 1e12)
    all_in = True
    for tag, f in TARGETS:
        band, vctl, f0 = ch.choose_point(run, rtab, lo, hi, target=f)
        pre = ch.detector_prerun(run, band, vctl, f0, tag=f"centre_pre_{tag}")
        f_run = ring_frequency(pre["cross"])
        if abs(f_run - f) / f > F_TOL:
            raise BenchError(f"centre: the ring runs at {f_run / 1e9:.4f} GHz in band {band}, vctl {vctl:.4f} V, "
                             f"not within {F_TOL:.0%} of {f / 1e9:.1f} GHz")
        div = ch.divider_figures(run, band, vctl, pre, pre["theta0"])
        off, t8, ok = centre_offset(div["div_delay_s"], r2, f_run)
        all_in = all_in and ok
        figure(f"centre_{tag}_f_ghz", f_run / 1e9)
        figure(f"centre_{tag}_band", band, "%d")
        figure(f"centre_{tag}_vctl_v", vctl)
        figure(f"centre_{tag}_n", div["div_n"], "%d")
        figure(f"centre_{tag}_lock_phase_rad", pre["theta0"])
        figure(f"centre_{tag}_div_delay_ps", div["div_delay_s"] * 1e12)
        figure(f"centre_{tag}_offset_ps", off * 1e12)
        figure(f"centre_{tag}_tvco8_ps", t8 * 1e12)
        figure(f"centre_{tag}_offset_over_tvco8", off / t8)
    figure("centre_within_tvco8", 1 if all_in else 0, "%d")
    if not all_in:
        raise BenchError("centre: the window's centre is more than T_vco/8 from the lock point")


if __name__ == "__main__":
    main(bench)
