#!/usr/bin/env python3
"""Bench loop: the whole transistor PLL at one corner, started from near lock (specification, tie_pp_ps,
spur_dbc, spur_half_dbc, power_mw; architecture section 8).

1. A lean measurement of the ring at this corner (the ring with its taps loaded by inverters, vctl from an
   ideal source) picks the band: the lowest band whose frequency at the middle of the control window
   (benches/window.py, at this corner) reaches N x f_ref,
   found in four binary steps, then vctl0 by the secant method until the ring is within 2e-4 of N x f_ref.
   (The logic and the model take this choice over in the next issue.)
2. A lean phase run: the ring, the sampler, the buffer with its spine load and the divider at (band,
   vctl0), from the same initial state as the whole deck, gives the ring's crossing times and the
   divider's first edge after div_rst falls.
3. The whole transistor deck at N (20 at tt and ss, 16 at ff): the filter starts at vctl0, the reference's
   rising edges land on the ring's locking crossing, and pfd_rst releases the PFD and the reference
   divide-by-2 so that their first edges meet the divider's. 50 ns settle, then a 100 ns locked window.
4. meas/blumeas reads the output's rising edges (tie_pp_ps, spur_dbc, spur_half_dbc) and the supply
   current (power_mw, the loop without the spine load, which has its own supply).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import BenchError, Run, figure, main  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
N_OF_CORNER = {"tt": 20, "ss": 20, "ff": 16}
PW_CODE = 3            # nominal pulse code (architecture section 4)
T_SETTLE = 50e-9       # specification: the locked window starts 50 ns after the start
T_WINDOW = 100e-9      # and lasts at least 100 ns (25 reference cycles)
T_STOP = T_SETTLE + T_WINDOW + 2e-9
T_DIVREL = 1.0e-9      # div_rst falls here, in the lean phase run and in the whole deck alike
T_PHASE = T_DIVREL + 6 * T_REF + 2e-9   # the lean phase run: the divider's first edge and two periods more
MAXSTEP = "2p"         # from the recorded 1/2/4 ps comparison (doc/stepcheck.md, R8)
# The whole deck integrates with the trapezoidal method and a charge tolerance of 1e-17 C: with the
# default 1e-14 C (far above a 7 nm node's charge) the run stopped with "timestep too small" at ff, where
# the pulse steers the gm cell's output, and at a 4 ps step at tt; 1e-16 C still stopped at ff at 20.7 ns;
# Gear ran but drifted 8 ps from the 1 ps run over a 20 ns slice (doc/failures.md, doc/stepcheck.md).
OPTIONS = "method=trap chgtol=1e-17"
# Where even that stops with "timestep too small" (so far only at corners whose ring cannot reach N x f_ref,
# where the pump drives vctl into a rail), the deck is run again with Gear at the same step, and the bench
# says so (figure integration_fallback): a measured figure with a noted method, never a skipped row.
FALLBACK = ("method=gear chgtol=1e-17", "2p")
D_R2 = 15e-12          # reference divide-by-2, clock to output, at typical (fll decks): aligns r2 with div_out
# The gm cell's polarity: positive current into vctl for v(sp) > v(sn), sp and sn being the inverted p1 and
# n1. A late ring then sees p1 below n1 at the hold edge and is pushed faster, so the loop locks where
# p1 - n1 rises through zero: the reference's rising edges are placed there.
LOCK_SENSE = "rise"

# Initial state of the taps, the same in the lean runs and the whole deck, so that the ring starts the
# same way in both (the operating point is solved with these held, then released at t = 0).
def tap_ic(prefix):
    return (f".ic v({prefix}rp1)=0 v({prefix}rn1)={{vdd}} v({prefix}rp2)={{vdd}} v({prefix}rn2)=0 "
            f"v({prefix}rp3)=0 v({prefix}rn3)={{vdd}}\n")


def bits(value, names):
    return "".join(f"V{n} {n} 0 {{{'vdd' if (value >> i) & 1 else '0'}}}\n" for i, n in enumerate(names))


INV_LOAD = """
.subckt tapload vdd vss a
* the tap-loading rule: one pmos_lvt nfin=2 over nmos_lvt nfin=2 inverter on every tap
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
Cw y vss {cwire}
.ends tapload
"""

SPINE = """
* the clock spine's first stage on its own supply: four BUFx12f_ASAP7_75t_R inputs (12-fin inverters)
* and 20 fF of wire
.subckt spine vdd vss a
Np1 y1 a vdd vdd pmos_rvt l=20n nfin=12
Nn1 y1 a vss vss nmos_rvt l=20n nfin=12
Np2 y2 a vdd vdd pmos_rvt l=20n nfin=12
Nn2 y2 a vss vss nmos_rvt l=20n nfin=12
Np3 y3 a vdd vdd pmos_rvt l=20n nfin=12
Nn3 y3 a vss vss nmos_rvt l=20n nfin=12
Np4 y4 a vdd vdd pmos_rvt l=20n nfin=12
Nn4 y4 a vss vss nmos_rvt l=20n nfin=12
Cwire a vss {20e-15*cscale}
.ends spine
"""


def ring_freq(run, band, vctl, tag):
    """Frequency of the lean ring (taps loaded by inverters) at one band and vctl."""
    body = INV_LOAD + f"""
Vdd vdd 0 {{vdd}}
Vc vctl 0 {vctl:.6f}
{bits(band, ['b0', 'b1', 'b2', 'b3'])}
.subckt leanring vdd vss vctl b0 b1 b2 b3
Xring vdd vss vctl b0 b1 b2 b3 rp1 rn1 rp2 rn2 rp3 rn3 ring
Xl1 vdd vss rp1 tapload
Xl2 vdd vss rn1 tapload
Xl3 vdd vss rp2 tapload
Xl4 vdd vss rn2 tapload
Xl5 vdd vss rp3 tapload
Xl6 vdd vss rn3 tapload
.ends leanring
X1 vdd 0 vctl b0 b1 b2 b3 leanring
{tap_ic('x1.')}
.options method=trap
.tran 2p 4.5n
.save v(x1.rp1)
"""
    raw = run.ngspice(run.deck(f"lean_{tag}", body), 4.5e-9)
    return run.blumeas("freq", raw, "x1.rp1", run.vdd / 2, 1.5e-9, 4.5e-9)[0]["freq_hz"]


def choose_band(run, target, v_mid):
    """Lowest band fast enough at the window's middle (binary, 4 steps), then vctl0 by secant, kept
    inside 0..vdd. Where no band and vctl reach the target at this corner, the nearest the ring gets is
    returned with reached = False: the whole deck still runs, so that its rows are measured (unmet)."""
    lo, hi = 0, 15
    f_mid = {}
    while lo < hi:
        b = (lo + hi) // 2
        f_mid[b] = ring_freq(run, b, v_mid, f"b{b}_mid")
        if f_mid[b] >= target:
            hi = b
        else:
            lo = b + 1
    band = lo
    if band not in f_mid:
        f_mid[band] = ring_freq(run, band, v_mid, f"b{band}_mid")
    # secant on vctl from the window's middle and a point 50 mV away on the side of the target
    v0, f0 = v_mid, f_mid[band]
    v1 = v_mid - 0.05 if f0 >= target else v_mid + 0.05
    f1 = ring_freq(run, band, v1, f"b{band}_s0")
    for i in range(6):
        if abs(f1 - target) / target < 2e-4:
            return band, v1, f1, True
        if f1 == f0:
            break
        v2 = min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), 0.0), run.vdd)
        if v2 == v1:
            break               # pinned at a rail: the ring cannot reach the target in this band
        v0, f0 = v1, f1
        v1, f1 = v2, ring_freq(run, band, v2, f"b{band}_s{i + 1}")
    reached = abs(f1 - target) / target < 2e-4
    if not reached:
        print(f"note: band {band} reaches {f1 / 1e9:.4f} GHz at vctl {v1:.3f} V, not "
              f"{target / 1e9:.3f} GHz: the loop runs from there and cannot lock", file=sys.stderr)
    return band, v1, f1, reached


def controls(band, n, t_divrel, t_pfdrel, ref_delay):
    m = n - 16
    return f"""
Vdd vdd 0 {{vdd}}
Vref ref 0 PULSE(0 {{vdd}} {ref_delay:.15e} 20p 20p {T_REF / 2 - 20e-12:.15e} {T_REF:.15e})
{bits(band, ['b0', 'b1', 'b2', 'b3'])}{bits(PW_CODE, ['pw0', 'pw1', 'pw2'])}{bits(m, ['n0', 'n1', 'n2', 'n3'])}
Vpe pul_en 0 {{vdd}}
Vhold hold 0 0
Vdrst div_rst 0 PWL(0 {{vdd}} {t_divrel:.15e} {{vdd}} {t_divrel + 20e-12:.15e} 0)
Vprst pfd_rst 0 PWL(0 {{vdd}} {t_pfdrel:.15e} {{vdd}} {t_pfdrel + 20e-12:.15e} 0)
Vnar narrow 0 0
Vclr dz_clr 0 0
Ven bias_en 0 {{vdd}}
"""


def phase_run(run, band, vctl0, n):
    """The ring with its real tap loads and the divider, from the whole deck's initial state."""
    body = SPINE + f"""
Vdd vdd 0 {{vdd}}
Vdl vddl 0 {{vdd}}
Vc vctl 0 {vctl0:.6f}
Vref ref 0 0
Vhi hi 0 {{vdd}}
{bits(band, ['b0', 'b1', 'b2', 'b3'])}{bits(n - 16, ['n0', 'n1', 'n2', 'n3'])}
Vdrst div_rst 0 PWL(0 {{vdd}} {T_DIVREL:.15e} {{vdd}} {T_DIVREL + 20e-12:.15e} 0)
.subckt leanphase vdd vss vctl b0 b1 b2 b3 n0 n1 n2 n3 div_rst div_out ref clk_out
Xring vdd vss vctl b0 b1 b2 b3 rp1 rn1 rp2 rn2 rp3 rn3 ring
Xsam vdd vss ref rp1 rn1 sp sn sampler
Xdiv vdd vss rp2 rn2 n0 n1 n2 n3 div_rst div_out divider
Xbuf vdd vss rp3 rn3 clk_out outbuf
.ends leanphase
X1 vdd 0 vctl b0 b1 b2 b3 n0 n1 n2 n3 div_rst div_out ref clk_out leanphase
Xsp vddl 0 clk_out spine
Bd d1 0 V = v(x1.rp1) - v(x1.rn1)
{tap_ic('x1.')}
.options method=trap
.tran 2p {T_PHASE:.6e}
.save v(d1) v(div_out)
"""
    # runs through the divider's first latency and two more of its periods (2 x 2 T_ref)
    raw = run.ngspice(run.deck("lean_phase", body, ["divider"]), T_PHASE)
    cross = run.edges(raw, "d1", 0.0, LOCK_SENSE)
    div = run.edges(raw, "div_out", run.vdd / 2, "rise", T_DIVREL, 1.0)
    if len(cross) < 10 or len(div) < 2:
        raise BenchError("lean phase run: too few ring crossings or divider edges")
    return cross, div


def whole_deck(run, band, vctl0, n, ref_delay, t_pfdrel, t_stop=T_STOP, maxstep=MAXSTEP, tag="loop",
               options=OPTIONS):
    body = SPINE + controls(band, n, T_DIVREL, t_pfdrel, ref_delay) + f"""
Vdl vddl 0 {{vdd}}
X1 vdd 0 ref clk_out b0 b1 b2 b3 pw0 pw1 pw2 pul_en n0 n1 n2 n3 hold div_rst pfd_rst narrow dz_clr
+ bias_en div_out aup adn vctl blusampler
Xsp vddl 0 clk_out spine
{tap_ic('x1.')}
.ic v(vctl)={vctl0:.6f} v(x1.xlpf.z)={vctl0:.6f}
.options {options}
.tran 0.5p {t_stop:.6e} 0 {maxstep}
.save v(clk_out) v(vctl) v(div_out) v(x1.r2) v(x1.upg) v(x1.dng) i(vdd)
"""
    return run.ngspice(run.deck(tag, body, ["detector", "divider", "blusampler"]), t_stop)


def near_lock(run):
    """Steps 1 and 2: the band, vctl0, the reference's delay and pfd_rst's release for this corner."""
    n = N_OF_CORNER[run.corner]
    target = n * F_REF
    import window
    w_lo, w_hi = window.control_window(run)
    band, vctl0, f0, reached = choose_band(run, target, 0.5 * (w_lo + w_hi))
    cross, div = phase_run(run, band, vctl0, n)
    # the divider's edges come every 2N VCO periods; the second one is the r2 edge to meet
    t_meet = div[1] - D_R2
    # the reference edge lands on the ring's locking crossing nearest t_meet, modulo T_ref
    cands = [c for c in cross if c > 0.5e-9]
    k = min(cands, key=lambda c: abs(((t_meet - c + T_REF / 2) % T_REF) - T_REF / 2))
    ref_delay = k % T_REF
    # the first reference edge after pfd_rst falls is the one at t_meet's edge
    e_meet = ref_delay + round((t_meet - ref_delay) / T_REF) * T_REF
    t_pfdrel = e_meet - 1e-9
    return dict(n=n, band=band, vctl0=vctl0, f0=f0, reached=reached, w_lo=w_lo, w_hi=w_hi,
                ref_delay=ref_delay, t_pfdrel=t_pfdrel)


def bench():
    run = Run("loop")
    s = near_lock(run)
    n, band, vctl0, f0, reached, w_lo, w_hi = (s[k] for k in ("n", "band", "vctl0", "f0", "reached",
                                                              "w_lo", "w_hi"))
    target = n * F_REF
    fallback = 0
    try:
        raw = whole_deck(run, band, vctl0, n, s["ref_delay"], s["t_pfdrel"])
    except BenchError as e:
        if "timestep too small" not in str(e).lower():
            raise
        print(f"note: {e}; running the deck again with {FALLBACK[0]} at a {FALLBACK[1]}s step",
              file=sys.stderr)
        fallback = 1
        raw = whole_deck(run, band, vctl0, n, s["ref_delay"], s["t_pfdrel"], maxstep=FALLBACK[1],
                         tag="loop_fallback", options=FALLBACK[0])
    period = 1.0 / target
    t0, t1 = T_SETTLE, T_SETTLE + T_WINDOW
    tie, _ = run.blumeas("tie", raw, "clk_out", run.vdd / 2, period, F_REF, t0, t1,
                         "--dump", run.path("tie.txt"))
    p = run.blumeas("avg", raw, "i(vdd)", t0, t1)[0]["avg"]
    power_mw = -p * run.vdd * 1e3
    ups = run.edges(raw, "x1.upg", run.vdd / 2, "rise", t0, t1)
    dns = run.edges(raw, "x1.dng", run.vdd / 2, "rise", t0, t1)
    figure("n", n, "%d")
    figure("band", band, "%d")
    figure("vctl0_v", vctl0, "%.4f")
    figure("f_lean_ghz", f0 / 1e9, "%.5f")
    figure("target_reached", int(reached), "%d")
    figure("vctl_lo_v", w_lo, "%.3f")
    figure("vctl_hi_v", w_hi, "%.3f")
    figure("tie_pp_ps", tie["tie_pp_ps"], "%.3f")
    figure("tie_rms_ps", tie["tie_rms_ps"], "%.3f")
    figure("spur_dbc", tie["spur_dbc"], "%.2f")
    figure("spur_half_dbc", tie["spur_half_dbc"], "%.2f")
    figure("power_mw", power_mw, "%.3f")
    figure("fll_pulses", len(ups) + len(dns), "%d")
    figure("integration_fallback", fallback, "%d")
    figure("runtime_s", run.runtime(), "%.0f")


if __name__ == "__main__":
    main(bench)
