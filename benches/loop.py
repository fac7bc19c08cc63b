#!/usr/bin/env python3
"""Bench loop: the whole transistor PLL at one corner, started off lock in phase and frequency
(specification: tie_pp_ps, spur_dbc, spur_half_dbc, power_mw; architecture section 9; review F2, F5).

1. The locked state (locked_state): band and pulse code from a lean run of the model's search at this
   corner, `model/blumodel --tables DIR --search N` on a tables folder holding what the search reads: vmid,
   the hold switch and the filter (benches/characterise.py, pump_table and filter_values), the divider's
   timing (characterise's divider deck on the detector pre-run's replayed taps at band 7, vmid) and the
   ring's frequency at vmid in each band the
   model asks for (ring_freq: the ring, taps loaded by benches/tapload.sp, vctl from a source). Then vctl for
   N f_ref in that band by secant; K_v from a point 15 mV above. A search that sets the calibration-failure
   flag, or a band that does not reach N f_ref inside the control window, fails the bench (review H3).
2. The start (start_plan): vctl and the Rz-Cz junction moved by 5e-4 f / K_v, so the ring runs 5e-4 fast. A
   lean deck (the ring with its real tap loads: sampler, divider in reset, buffer, spine) at that vctl runs
   until the ring has settled and gives a snapshot of every net of the ring; where the settled ring misses
   its aim, vctl moves by the miss over K_v and the snapshot deck runs on (one correction); a lean phase
   run from the snapshot checks the frequency and gives the ring's locking crossings and the divider's
   first edge. The whole deck starts from the same snapshot, on the same
   timeline, so the ring runs at its settled frequency and phase from t = 0. A check run of the whole deck
   to 12 ns measures the start as that deck runs it (start_check: the frequency from the output's edges less
   vctl's excursions through K_v, the offset from the sampler's hold edge and the ring's crossing) and
   corrects vctl and the reference's edges once; the whole deck's own start, measured the same way, is
   printed (start_fast_ppm, start_offset_ps) and a start outside 5e-4 +- 1e-4 or 25 +- 2.5 ps fails the
   bench, as does the lean run outside its tolerance after its correction (review H1).
3. The reference: the bench's source drives ref through two tapload inverters (F5). A lean driver deck with
   ref's real loads (detector, reference divide-by-2) gives the delay from the source to the sampler's hold
   edge, so the hold edges land 25 ps after the ring's locking crossing: the ring leads and is fast, and an
   open loop drifts about 50 ps over the window.
4. The whole deck at N (20 at tt and ss, 16 at ff): 50 ns to settle, then the 100 ns window. meas/blumeas
   reads tie_pp_ps, spur_dbc, spur_half_dbc, and the loop's supply for power_mw (the spine and the reference
   driver have their own supplies), and over the same window each leaf block's supply for power_<cell>_mw,
   through 0 V ammeters that only this deck carries (metered_levels); their sum must meet power_mw within
   1 % (POWER_TOL), or a block's supply is missing an ammeter and the bench fails.
A deck that stops, short of its end or with any error, fails the bench (review H2). Progress goes to
stderr. Run by hand, --pul-off holds pul_en low (the sub-sampling loop open, review F2).
"""
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from characterise import R2_IC  # noqa: E402
from spice import LEAVES, ROOT, BenchError, Run, figure, main  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
N_OF_CORNER = {"tt": 20, "ss": 20, "ff": 16}
BLUMODEL = os.path.join(ROOT, "model", "blumodel")
SEARCH_BAND0 = 7       # the logic's band from reset and its search's first step (doc/logic.md)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
START_FAST = 5e-4      # specification, tie_pp_ps: the ring starts 5e-4 fast
REF_OFFSET = 25e-12    # and the reference's edges 25 ps off the lock point (hold edge after the crossing)
FAST_TOL = 1e-4        # the start's frequency may miss 1 + START_FAST by this (lean phase run and whole deck)
OFFSET_TOL = 2.5e-12   # the whole deck's reference offset may miss REF_OFFSET by this
REACH_TOL = 2e-4       # the search's band reaches N f_ref within this inside the control window
KV_DV = 0.015          # vctl step of the K_v measurement
T_SETTLE = 50e-9       # specification: the locked window starts 50 ns after the start
T_WINDOW = 100e-9      # and lasts 100 ns (25 reference cycles)
T_STOP = T_SETTLE + T_WINDOW + 0.5e-9
T_DIVREL = 1.0e-9      # div_rst falls here, in the lean phase run and in the whole deck alike
T_FIRST = 1.5e-9       # the reference's offset is set at the first ring crossing after this
T_PHASE = T_DIVREL + 2.5 * T_REF   # lean phase run: the divider's first edge comes about 6 ns after release
T_FMEAS = 3e-9         # the lean phase run measures the ring's frequency from here (start-up settled)
T_EDGE = 20e-12        # the bench source's edges
T_CQ = 100e-12         # pfd_rst's fall after ref's rising edge: a ref-domain flop's clock to output
MAXSTEP = "2p"         # from the recorded 1/2/4 ps comparison (doc/stepcheck.md, R8)
# Trapezoidal with a charge tolerance of 1e-17 C: with the default 1e-14 C (far above a 7 nm node's charge)
# the deck stopped with "timestep too small" (doc/failures.md, doc/stepcheck.md). A deck that stops fails
# the bench: there is no rerun with another method. rshunt (1e12 Ohm from every node, under 1 pA) gives the
# deck's dynamic nodes a DC path: the whole deck's operating point from the ring's snapshot failed at tt for
# one corrected start and solved for the next (doc/failures.md); on its 0.1-5 pF nodes that is a time
# constant of 0.1 ms or more, far beyond its 156 ns.
OPTIONS = "method=trap chgtol=1e-17 reltol=4e-3 rshunt=1e12"
TAPLOAD = os.path.join(ROOT, "benches", "tapload.sp")
RING_PORTS = 13        # architecture section 3: vdd vss vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3
BIAS_PORTS = 6         # vdd vss en ib_gm ib_cp vmid


def progress(msg):
    print(f"loop: {msg}", file=sys.stderr, flush=True)


def lap(what, mark=None):
    """A stage's wall and ngspice CPU seconds since mark, as a progress line; returns the new mark."""
    now = (time.time(), cpu_children())
    if mark is not None:
        progress(f"lap: {what} {now[0] - mark[0]:.0f} s wall, {now[1] - mark[1]:.0f} s ngspice CPU")
    return now


def bits(value, names):
    return "".join(f"V{n} {n} 0 {{{'vdd' if (value >> i) & 1 else '0'}}}\n" for i, n in enumerate(names))


# Initial state of the taps: the kick that starts the ring from rest in the lean ring runs and the ring
# snapshot deck (the operating point is solved with these held, then released at t = 0).
def tap_ic(prefix):
    return (f".ic v({prefix}rp1)=0 v({prefix}rn1)={{vdd}} v({prefix}rp2)={{vdd}} v({prefix}rn2)=0 "
            f"v({prefix}rp3)=0 v({prefix}rn3)={{vdd}}\n")


SPINE = """
* the clock spine's first stage on its own supply: four BUFx12f_ASAP7_75t_R inputs (12-fin inverters, drawn
* as one inverter of their 48 fins: the same gate and Miller load) and 20 fF of wire
.subckt spine vdd vss a
Np y a vdd vdd pmos_rvt l=20n nfin=48
Nn y a vss vss nmos_rvt l=20n nfin=48
Cwire a vss {20e-15*cscale}
.ends spine
"""


def subckt_ports(path, name):
    """Port names of .subckt NAME in a netlist file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", open(path).read())
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.I | re.M)
    if not m:
        raise BenchError(f"{path}: no .subckt {name}")
    ports = []
    for tok in m.group(1).split():
        if tok.lower().startswith("params:") or "=" in tok:
            break
        ports.append(tok)
    return ports


def ring_instance(run, taps, vctl="vctl"):
    """The ring's instance with the given tap nets. A port the ring has beyond architecture section 3's (a
    bias line, as its last port) comes from a bias block of its own, joined by port name."""
    rp = subckt_ports(run.netlist, "ring")
    extra = rp[RING_PORTS:]
    lines = []
    if extra:
        bp = subckt_ports(run.netlist, "bias")
        missing = [e for e in extra if e not in bp[3:]]
        if missing:
            raise BenchError(f"ring port(s) {missing} match no bias port ({bp})")
        lines.append("Xrbias vdd vss vdd " + " ".join(f"rb_{p}" if p not in extra else p for p in bp[3:])
                     + " bias")
    lines.append(f"Xring vdd vss {vctl} b0 b1 b2 b3 " + " ".join(taps) + " " + " ".join(extra) + " ring")
    return "\n".join(lines) + "\n"


def junction_node(run):
    """The Rz-Cz junction's node name in the whole deck: lpf's internal z, or the blusampler net that lpf's
    port for it is joined to, where lpf brings it out."""
    lp = subckt_ports(run.netlist, "lpf")
    body = re.search(r"^\.subckt\s+lpf\b(.*?)^\.ends", open(run.netlist).read(), re.I | re.M | re.S)
    m = re.search(r"^\s*Rz\s+(\S+)\s+(\S+)", body.group(1) if body else "", re.I | re.M)
    if not m:
        raise BenchError("lpf: no Rz line")
    z = m.group(2) if m.group(1) == lp[0] else m.group(1)
    if z not in lp:
        return f"x1.xlpf.{z}"
    top = re.sub(r"\n\+", " ", open(os.path.join(run.levels, "blusampler.sp")).read())
    inst = re.search(r"^\s*Xlpf\s+(.*)$", top, re.I | re.M)
    if not inst:
        raise BenchError("blusampler.sp: no Xlpf line")
    nets = inst.group(1).split()[:-1]
    return f"x1.{nets[lp.index(z)]}"


# ---------------------------------------------------------------- the locked state
def ring_freq(run, band, vctl, tag):
    """Frequency of the lean ring (taps loaded by tapload inverters) at one band and vctl."""
    body = f"""
.include {TAPLOAD}
Vdd vdd 0 {{vdd}}
Vc vctl 0 {vctl:.6f}
{bits(band, ['b0', 'b1', 'b2', 'b3'])}
.subckt leanring vdd vss vctl b0 b1 b2 b3
{ring_instance(run, ['rp1', 'rn1', 'rp2', 'rn2', 'rp3', 'rn3'])}
Xl1 vdd vss rp1 l1 tapload
Xl2 vdd vss rn1 l2 tapload
Xl3 vdd vss rp2 l3 tapload
Xl4 vdd vss rn2 l4 tapload
Xl5 vdd vss rp3 l5 tapload
Xl6 vdd vss rn3 l6 tapload
.ends leanring
X1 vdd 0 vctl b0 b1 b2 b3 leanring
{tap_ic('x1.')}
.options {OPTIONS}
.tran 0.5p 4.5n 0 {MAXSTEP}
.save v(x1.rp1)
"""
    raw = run.ngspice(run.deck(f"lean_{tag}", body), 4.5e-9)
    return run.blumeas("freq", raw, "x1.rp1", run.vdd / 2, 1.5e-9, 4.5e-9)[0]["freq_hz"]


def choose_band(run, band, target, v_mid, f_mid, tol=REACH_TOL):
    """vctl for the target in the band the model's search chose, by secant from vmid (where the
    ring runs f_mid), kept inside 0..vdd. Where the band does not reach the target at this corner, the
    nearest it gets is returned with reached = False (reach_gate then fails the bench)."""
    v0, f0 = v_mid, f_mid
    v1 = v_mid - 0.05 if f0 >= target else v_mid + 0.05
    f1 = ring_freq(run, band, v1, f"b{band}_s0")
    for i in range(6):
        if abs(f1 - target) / target < tol:
            return band, v1, f1, True
        if f1 == f0:
            break
        v2 = min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), 0.0), run.vdd)
        if v2 == v1:
            break               # pinned at a rail: the ring cannot reach the target in this band
        v0, f0 = v1, f1
        v1, f1 = v2, ring_freq(run, band, v2, f"b{band}_s{i + 1}")
    return band, v1, f1, abs(f1 - target) / target < tol


def reach_gate(band, vctl, f, target, w_lo, w_hi, f_vmid, tol=REACH_TOL):
    """Review H3: the bench fails unless the search's band reaches the target within tol at a vctl inside
    the control window, from the bench's own ring runs. The message says whether the band is an end
    band the search ran into (then no band reaches: the bands' order is the ring's)."""
    if abs(f / target - 1) < tol and w_lo <= vctl <= w_hi:
        return
    at = ", ".join(f"band {b} {f_vmid[b] / 1e9:.4f}" for b in sorted(f_vmid))
    end = (band == 15 and f < target) or (band == 0 and f > target)
    raise BenchError(f"band {band} gives {f / 1e9:.4f} GHz at vctl {vctl:.4f} V, not {target / 1e9:.4f} GHz "
                     f"within {tol:.0e} inside the control window {w_lo:.3f}-{w_hi:.3f} V"
                     f"{': no band measured reaches it' if end else ''} (at vmid, GHz: {at})")


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def write_ring(tables, f_vmid, vmid):
    with open(os.path.join(tables, "ring.csv"), "w") as f:
        f.write("band,vctl_v,freq_hz\n")
        for b in sorted(f_vmid):
            f.write(f"{b},{vmid:.6f},{f_vmid[b]:.6e}\n")


def model_search(tables, n):
    """`blumodel --tables DIR --search N`: (exit status, figures)."""
    if not os.access(BLUMODEL, os.X_OK):
        raise BenchError(f"{BLUMODEL} is missing or not executable (make -C model)")
    r = subprocess.run([BLUMODEL, "--tables", tables, "--search", str(n)], capture_output=True, text=True)
    if r.returncode not in (0, 3):
        raise BenchError(f"blumodel --search {n} exited {r.returncode}: {r.stderr.strip()[-400:]}")
    figs = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line)
        if not m:
            raise BenchError(f"blumodel --search {n}: unparsed line {line!r}")
        figs[m.group(1)] = float(m.group(2))
    return r.returncode, figs


def search_codes(tables, n, f_vmid, vmid, measure):
    """`blumodel --search N` on the tables folder until its search ends, measure(b) giving the ring's
    frequency at vmid in each band it asks for (added to f_vmid and ring.csv). Review H3: a search that
    sets the calibration-failure flag (search_cal_fail as blumodel prints it) fails the bench. Returns
    (the model's figures, its run time)."""
    model_s = 0.0
    while True:
        write_ring(tables, f_vmid, vmid)
        rc, figs = model_search(tables, n)
        model_s += figs.get("runtime_s", 0.0)
        if rc == 0:
            break
        if "need_band" not in figs:
            raise BenchError(f"blumodel --search {n} exited 3 without need_band")
        b = int(figs["need_band"])
        if b in f_vmid:
            raise BenchError(f"blumodel --search {n} asks again for band {b}")
        progress(f"model search (N = {n}) asks for band {b}: ring at vmid")
        f_vmid[b] = measure(b)
    need = ["search_band", "search_pw", "search_cal_fail", "search_steps"]
    if any(k not in figs for k in need):
        raise BenchError(f"blumodel --search {n} printed no {[k for k in need if k not in figs]}")
    steps = int(figs["search_steps"])
    for i in range(1, steps + 1):
        if f"search_band_step{i}" not in figs or f"search_count_step{i}" not in figs:
            raise BenchError(f"blumodel --search {n}: no band or count for step {i} of {steps}")
    if figs["search_cal_fail"] != 0:
        steps_s = ", ".join(f"band {int(figs[f'search_band_step{i}'])} count {int(figs[f'search_count_step{i}'])}"
                            for i in range(1, steps + 1))
        at = ", ".join(f"band {b} {f_vmid[b] / 1e9:.4f}" for b in sorted(f_vmid))
        raise BenchError(f"blumodel --search {n} set the calibration-failure flag (search_cal_fail = "
                         f"{figs['search_cal_fail']:g}, band {int(figs['search_band'])}; steps: {steps_s}; "
                         f"ring at vmid, GHz: {at})")
    return figs, model_s


def lean_search_state(run, n, pump=None):
    """The state from a lean run of the model's search (architecture section 9, loop row): the search's
    tables measured at this corner, the band the model asks for measured at vmid until its search ends.
    pump: (v, currents, vmid, hold_ohm) of a pump sweep the caller made at this corner, or None to make it."""
    import characterise as ch
    import window
    target = n * F_REF
    c0 = cpu_children()
    tables = run.path("search_tables")
    os.makedirs(tables, exist_ok=True)
    if pump is None:
        progress("search tables: vmid, hold switch and control window (pump sweep), filter")
        v, cur, vmid, _, hold_ohm, _ = ch.pump_table(run, tables)
    else:
        v, cur, vmid, hold_ohm = pump
    w_lo, w_hi = (float(x) for x in window.window_from(v, cur))
    rz, cz, cp, _ = ch.filter_values(run)
    progress(f"search tables: ring band {SEARCH_BAND0} at vmid {vmid:.4f} V")
    f_vmid = {SEARCH_BAND0: ring_freq(run, SEARCH_BAND0, vmid, f"b{SEARCH_BAND0}_vmid")}
    progress(f"search tables: divider timing at band {SEARCH_BAND0}, vmid")
    pre = ch.detector_prerun(run, SEARCH_BAND0, vmid, f_vmid[SEARCH_BAND0])
    # the divider on the pre-run's replayed taps, as the tables' own divider runs (the ring's 56 devices and
    # its start-up out of the deck)
    div = ch.divider_from(ch.divider_measure_replay(run, SEARCH_BAND0, vmid, pre), pre, pre["theta0"])
    ch.write_blocks(tables, {"corner": run.corner, "f_ref_hz": F_REF, "vmid_v": vmid, "rz_ohm": rz, "cz_f": cz,
                             "cp_f": cp, "hold_ohm": hold_ohm, "div_first_edges": div["div_first_edges"],
                             "div_first_extra_s": div["div_first_extra_s"], "div_delay_s": div["div_delay_s"],
                             "div_band": SEARCH_BAND0, "div_vctl_v": vmid, "lock_phase_est_rad": pre["theta0"],
                             "vctl_lo_v": w_lo, "vctl_hi_v": w_hi})
    figs, model_s = search_codes(tables, n, f_vmid, vmid, lambda b: ring_freq(run, b, vmid, f"b{b}_vmid"))
    steps = int(figs["search_steps"])
    bands = [int(figs[f"search_band_step{i}"]) for i in range(1, steps + 1)]
    counts = [int(figs[f"search_count_step{i}"]) for i in range(1, steps + 1)]
    band, pw = int(figs["search_band"]), int(figs["search_pw"])
    progress(f"model search (N = {n}): bands {bands} counted {counts}; band {band}, pw {pw}"
             f" ({model_s:.2f} s in the model)")
    search_cpu = cpu_children() - c0
    progress(f"vctl for {target / 1e9:.3f} GHz in band {band} by secant from vmid")
    band, vctl, f, _ = choose_band(run, band, target, vmid, f_vmid[band])
    reach_gate(band, vctl, f, target, w_lo, w_hi, f_vmid)
    f2 = ring_freq(run, band, vctl + KV_DV, f"b{band}_kv")
    kv = (f2 - f) / KV_DV
    if kv <= 0:
        raise BenchError(f"band {band}: K_v {kv:.3g} Hz/V at {vctl:.3f} V is not positive")
    return dict(band=band, pw=pw, vctl=vctl, vz=vctl, f=f, kv=kv,
                w_lo=w_lo, w_hi=w_hi, vmid=vmid, source="model search", cal_fail=int(figs["search_cal_fail"]),
                search_bands=bands, search_counts=counts, search_cpu=search_cpu, model_s=model_s,
                f_band_vmid=f_vmid[band], div=div)


def state_from_model(s, tables):
    """A state dict from the model's `state_*` figures, with K_v from the ring table around its vctl."""
    need = ["state_band", "state_pw", "state_vctl_v", "state_vz_v", "state_f_hz"]
    if any(k not in s for k in need):
        raise BenchError(f"the model's state has no {[k for k in need if k not in s]}")
    band, vctl = int(s["state_band"]), float(s["state_vctl_v"])
    pts = []
    with open(os.path.join(tables, "ring.csv")) as f:
        next(f)
        for line in f:
            b, v, fr = line.split(",")[:3]
            if int(b) == band:
                pts.append((float(v), float(fr)))
    pts.sort()
    below = [p for p in pts if p[0] <= vctl]
    above = [p for p in pts if p[0] > vctl]
    if not below or not above or above[0][0] == below[-1][0]:
        raise BenchError(f"ring.csv: band {band} has no points around {vctl:.3f} V")
    kv = (above[0][1] - below[-1][1]) / (above[0][0] - below[-1][0])
    if kv <= 0:
        raise BenchError(f"ring.csv: band {band}: K_v {kv:.3g} Hz/V at {vctl:.3f} V is not positive")
    # the detector's lock point from the tables: the ring's phase past the rising zero of p1 - n1 at which
    # ref's rising edge sits at lock (blocks.csv, lock_phase_rad), where the tables give it
    lock_phase = None
    bpath = os.path.join(tables, "blocks.csv")
    if os.path.exists(bpath):
        for line in open(bpath):
            k, _, v = line.strip().partition(",")
            if k == "lock_phase_rad":
                lock_phase = float(v)
    return dict(band=band, pw=int(s["state_pw"]), vctl=vctl, vz=float(s["state_vz_v"]),
                f=float(s["state_f_hz"]), kv=kv, w_lo=float("nan"), w_hi=float("nan"),
                source="model", lock_phase=lock_phase)


def locked_state(run, n):
    """The loop's locked state for N at this corner: band and pw from the lean run of the model's search,
    vctl, vz (the Rz-Cz junction), f and K_v there from the ring in that band."""
    return lean_search_state(run, n)


# ---------------------------------------------------------------- the start
TAPS = ["rp1", "rn1", "rp2", "rn2", "rp3", "rn3"]   # the ring's tap nets in the lean decks and in blusampler
T_SNAP = 12e-9         # the snapshot deck's length: the ring's start-up (tail, band plates at 1 ns) is over
SNAP_WIN = 4e-9        # its last two windows of this length are compared
SNAP_TOL_F = 3e-6      # settled: the two windows' mean periods within this (under a sixth of agree's 2e-5)
SNAP_TOL_A = 1e-3      # and p1's swing within this, V
SNAP_RUNS = 3          # snapshot decks in a row at one vctl, each from the last one's end, before the start fails
# A snapshot is kept for an aim's move of vctl within this share of f: the check runs move the whole deck's
# vctl by 4e-5 (agree) to 2e-4 (loop) of f from its snapshot, and a new snapshot deck after a 2e-5 move
# drifted by 1e-5 from the restart alone (agree, tt).
SNAP_KEEP = 5e-5


# The ring's divider in reset (div_rst high at t = 0 in the lean and whole decks), held only while the
# operating point is solved: with the ring held at its snapshot, the tap inverter leaves div2's clock near
# mid-rail and the dynamic nodes of div2 and the 2/3 cells (n1, n2, b, n3, n4; x, u, w, s2) have no DC path,
# and the lean phase deck's operating point failed at tt (gmin and source stepping, doc/failures.md). In
# reset every cell's clock and output are low, so its precharged nodes are high and its stacks low. The
# values are numbers: ngspice refused {vdd} in these continued .ic lines.
def div_reset_ic(vdd, prefix="x1.xdiv."):
    h = f"{vdd:g}"
    d2 = {"n1": "0", "n2": "0", "a": "0", "b": h, "n3": "0", "n4": "0", "q": "0", "qb": h}
    c23 = {"n1": h, "a": h, "bf": h, "x": h, "z": "0", "z2": "0", "s1": h, "sw": h, "s2": "0", "bm": h,
           "u": "0", "w": "0", "v": "0"}
    items = [f"v({prefix}xd2.{k})={v}" for k, v in d2.items()]
    items += [f"v({prefix}xc{i}.{k})={v}" for i in range(4) for k, v in c23.items()]
    lines = [" ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    return ".ic " + "\n+ ".join(lines) + "\n"


def lean_phase_deck(run, band, vctl, n, ic, t_end, t_divrel, save, extra=""):
    """The ring with its real tap loads (sampler, divider, buffer, spine), ref low (the sampler tracks), from
    the initial state `ic`; the divider released at t_divrel, or held in reset where that is None."""
    drst = (f"PWL(0 {{vdd}} {t_divrel:.15e} {{vdd}} {t_divrel + 20e-12:.15e} 0)" if t_divrel is not None
            else "{vdd}")
    return SPINE + f"""
Vdd vdd 0 {{vdd}}
Vdl vddl 0 {{vdd}}
Vc vctl 0 {vctl:.6f}
Vref ref 0 0
{bits(band, ['b0', 'b1', 'b2', 'b3'])}{bits(n - 16, ['n0', 'n1', 'n2', 'n3'])}
Vdrst div_rst 0 {drst}
.subckt leanphase vdd vss vctl b0 b1 b2 b3 n0 n1 n2 n3 div_rst div_out ref clk_out
{ring_instance(run, TAPS)}
Xsam vdd vss ref rp1 rn1 sp sn sampler
Xdiv vdd vss rp2 rn2 n0 n1 n2 n3 div_rst div_out divider
Xbuf vdd vss rp3 rn3 clk_out outbuf
.ends leanphase
X1 vdd 0 vctl b0 b1 b2 b3 n0 n1 n2 n3 div_rst div_out ref clk_out leanphase
Xsp vddl 0 clk_out spine
Bd d1 0 V = v(x1.rp1) - v(x1.rn1)
{extra}{ic}{div_reset_ic(run.vdd)}.options {OPTIONS}
.tran 0.5p {t_end:.6e} 0 {MAXSTEP}
.save {save}
"""


def ring_nodes(run):
    """Every net of the ring's instance that no source drives, as named below the lean decks' and the whole
    deck's X1: the six taps and the ring's internal nets (xring.vt, the band plates, ...). Its supplies,
    vctl, the band bits and any bias port beyond architecture section 3's are driven, and left out."""
    text = re.sub(r"\n\+", " ", open(run.netlist).read())
    body = re.search(r"^\.subckt\s+ring\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"{run.netlist}: no .subckt ring")
    ports = subckt_ports(run.netlist, "ring")
    nets = set()
    for line in body.group(1).splitlines()[1:]:
        tok = line.split(";")[0].split("$")[0].split()
        if not tok or tok[0][0] in "*.":
            continue
        kind = tok[0][0].upper()
        if kind in "NM":
            nets.update(tok[1:5])
        elif kind in "RCLVIBDQ":
            nets.update(tok[1:3])
        elif kind == "X":
            nets.update(t for t in tok[1:-1] if "=" not in t)
        else:
            raise BenchError(f"ring: element {tok[0]} of an unknown kind; its nets cannot be listed")
    inner = sorted(x for x in nets if x not in ports and x not in ("0", "gnd"))
    return TAPS + [f"xring.{x}" for x in inner]


# The snapshot goes in as .ic, without uic: ngspice solves the operating point with these nets held and
# releases them at t = 0. Every other net (the tap loads, the divider, the filter) then starts at its DC
# value around the held ring, where uic would start it at 0 V. Only nets no source drives are held: an
# .ic on vctl's source, a supply or a band bit would fight the source. The ring's capacitors and device
# charges follow from the held voltages, so at t = 0 the ring goes on from the snapshot's instant.
def ring_ic(snap, prefix="x1."):
    """The .ic lines that start a deck from a snapshot of the ring (dict: node below X1 -> volts)."""
    items = [f"v({prefix}{k})={v:.9e}" for k, v in snap.items()]
    lines = [" ".join(items[i:i + 4]) for i in range(0, len(items), 4)]
    return ".ic " + "\n+ ".join(lines) + "\n"


def ring_snapshot(run, band, vctl, n, tag, start=None, aim=None):
    """The ring's state after its start-up: the lean phase deck with the divider held in reset runs T_SNAP
    from the taps' kick (or from `start`, an earlier snapshot), checks that the ring has settled (the mean
    period and p1's swing of the last two SNAP_WIN windows within SNAP_TOL_F and SNAP_TOL_A; if not, it
    runs on from its end, SNAP_RUNS decks at one vctl in all), and returns the voltage of every net of the
    ring's instance (ring_nodes) at the deck's last time point, a solved point of the transient (no
    interpolation). aim = (target, tol, kv, corrections): where a settled ring runs outside tol of target,
    vctl moves by the miss over K_v and the next deck runs on from this one's end (or, for a miss within
    SNAP_KEEP, the snapshot is kept at the new vctl), at most `corrections` times, so the lean phase run
    starts near its aim. Returns (snapshot, the settled
    frequency, a summary string, vctl, corrections made)."""
    nodes = ring_nodes(run)
    save = " ".join(f"v(x1.{x})" for x in nodes) + " v(d1)"
    t0, t1, t2 = T_SNAP - 2 * SNAP_WIN, T_SNAP - SNAP_WIN, T_SNAP
    made, at_v, i = 0, 0, 0
    while True:
        i += 1
        ic = tap_ic("x1.") if start is None else ring_ic(start)
        body = lean_phase_deck(run, band, vctl, n, ic, T_SNAP, None, save)
        raw = run.ngspice(run.deck(f"lean_{tag}{i}", body, ["divider"]), T_SNAP)
        rows = run.blumeas("table", raw, *[f"x1.{x}" for x in nodes])[1]
        last = [float(x) for x in rows[-1].split()]
        if abs(last[0] - T_SNAP) > 1e-15:
            raise BenchError(f"ring snapshot {tag}: the last time point is {last[0]:.6e} s, not {T_SNAP:.6e} s")
        start = dict(zip(nodes, last[1:]))
        z = run.edges(raw, "d1", 0.0, "rise", t0, t2)
        per = [np.mean(np.diff([c for c in z if a <= c <= b])) for a, b in ((t0, t1), (t1, t2))]
        tab = np.array([[float(x) for x in r.split()] for r in run.blumeas("table", raw, "x1.rp1")[1]])
        amp = [np.ptp(tab[(tab[:, 0] >= a) & (tab[:, 0] <= b), 1]) for a, b in ((t0, t1), (t1, t2))]
        df, da = per[1] / per[0] - 1, amp[1] - amp[0]
        note = (f"period {per[1] * 1e12:.4f} ps ({df:+.1e} over {SNAP_WIN * 1e9:.0f} ns), swing {amp[1]:.4f} V "
                f"({da * 1e3:+.2f} mV), after {i * T_SNAP * 1e9:.0f} ns")
        progress(f"ring snapshot {tag}: {note}")
        at_v += 1
        settled = abs(df) <= SNAP_TOL_F and abs(da) <= SNAP_TOL_A
        miss = 1.0 / per[1] / aim[0] - 1 if aim is not None else 0.0
        if settled and aim is not None and made < aim[3] and abs(miss) > aim[1]:
            # Aimed only once settled: moved from a ring still settling from its kick, the next decks
            # drifted for 36 ns (tt, 1 mV), where from a settled ring one deck was settled.
            vctl += (aim[0] - 1.0 / per[1]) / aim[2]
            made, at_v = made + 1, 0
            if abs(miss) <= SNAP_KEEP:
                progress(f"ring snapshot {tag}: {miss:+.2e} from its aim; kept, at vctl {vctl:.6f} V")
                return start, 1.0 / per[1], note, vctl, made
            progress(f"ring snapshot {tag}: {miss:+.2e} from its aim; on at vctl {vctl:.4f} V")
            continue
        if settled:
            return start, 1.0 / per[1], note, vctl, made
        if at_v >= SNAP_RUNS:
            raise BenchError(f"ring snapshot {tag}: not settled after {SNAP_RUNS} decks at vctl {vctl:.4f} V "
                             f"({note}; tolerance {SNAP_TOL_F:.0e} and {SNAP_TOL_A * 1e3:.0f} mV)")


def phase_run(run, band, vctl, n, tag, snap, t_end=T_PHASE):
    """The ring with its real tap loads, the divider running from T_DIVREL, from the ring's snapshot (the
    whole deck's initial state), ref low (the sampler tracks). Returns the raw file (di: the sampled
    difference, inverted p less inverted n), the divider's rising edges and the ring's frequency after
    T_FMEAS."""
    body = lean_phase_deck(run, band, vctl, n, ring_ic(snap), t_end, T_DIVREL, "v(d1) v(di) v(div_out)",
                           "Bi di 0 V = v(x1.xsam.pi) - v(x1.xsam.ni)\n")
    raw = run.ngspice(run.deck(f"lean_{tag}", body, ["divider"]), t_end)
    div = run.edges(raw, "div_out", run.vdd / 2, "rise", T_DIVREL, t_end)
    f = run.blumeas("freq", raw, "d1", 0.0, T_FMEAS, t_end)[0]["freq_hz"]
    if not div:
        raise BenchError(f"lean phase run {tag}: no divider edge")
    return raw, div, f


def ref_source(t_first, t_stop, t_step=None, step=0.0):
    """The bench's reference source, PWL with T_EDGE edges: rising edges start at t_first + k T_REF (every
    k whose edges fall inside 0..t_stop); edges starting at or after t_step come `step` later."""
    edges = []
    k = -int(t_first // T_REF) - 1
    while t_first + k * T_REF <= t_stop:
        for t_e, up in ((t_first + k * T_REF, True), (t_first + (k + 0.5) * T_REF, False)):
            if t_step is not None and t_e >= t_step:
                t_e += step
            if 1e-12 <= t_e <= t_stop:
                edges.append((t_e, up))
        k += 1
    high = "{vdd}"
    pts = [f"0 {'0' if edges[0][1] else high}"]
    for t_e, up in edges:
        a, b = ("0", high) if up else (high, "0")
        pts.append(f"{t_e:.15e} {a} {t_e + T_EDGE:.15e} {b}")
    return "Vsrc refsrc 0 PWL(" + " ".join(pts) + ")\n"


REF_DRIVER = """
* the reference reaches ref through two kit inverters on the bench's own supply (F5)
Vdr vddr 0 {vdd}
Xrd1 vddr 0 refsrc refb tapload
Xrd2 vddr 0 refb ref tapload
"""


def driver_delays(run, pw, vctl):
    """Delays from a source edge's start to ref's rising crossing (d_pin), to the sampler's hold edge (its
    switch gate ckb falling through vdd/2, d_hold), and from ref to the reference divide-by-2's output
    (d_r2), with ref's real loads: the detector and the divide-by-2. With p held high and n low at the hold
    edge, the sign of the detector's charge into vctl (sign_pn) says which crossing the loop locks on:
    negative, p above n is an early ring, so the lock point is where p - n rises."""
    t0 = 1.0e-9
    bp = subckt_ports(run.netlist, "bias")
    body = f"""
.include {TAPLOAD}
Vdd vdd 0 {{vdd}}
{ref_source(t0, 2e-9)}{REF_DRIVER}
{bits(pw, ['pw0', 'pw1', 'pw2'])}
Vpe pul_en 0 {{vdd}}
Vp p 0 {{vdd}}
Vn n 0 0
Vc vctl 0 {vctl:.6f}
Vrst rst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
Xb vdd 0 vdd {' '.join(bp[3:])} bias
Xdet vdd 0 ref p n pul_en pw0 pw1 pw2 ib_gm vctl detector
Xr2 vdd 0 ref rst r2 rdiv2
* the divide-by-2's reset state, held while the operating point is solved (characterise.R2_IC)
{R2_IC}.options {OPTIONS}
.tran 0.5p 1.6n 0 {MAXSTEP}
.save v(ref) v(xdet.xs.ckb) v(r2) i(vc)
"""
    raw = run.ngspice(run.deck("lean_refdrv", body, ["detector"]), 1.6e-9)
    h = run.vdd / 2
    t_ref = run.edges(raw, "ref", h, "rise", 0.8e-9, 1.6e-9)
    t_ckb = run.edges(raw, "xdet.xs.ckb", h, "fall", 0.8e-9, 1.6e-9)
    t_r2 = run.edges(raw, "r2", h, "rise", 0.8e-9, 1.6e-9)
    if not (t_ref and t_ckb and t_r2):
        raise BenchError("reference driver deck: no edge on ref, the hold gate or r2")
    # i(vc) flows into the source's + node from the circuit: what the detector puts into vctl
    q_in = run.blumeas("avg", raw, "i(vc)", t_ref[0], 1.6e-9)[0]["avg"]
    q_before = run.blumeas("avg", raw, "i(vc)", 0.6e-9, 0.95e-9)[0]["avg"]
    if q_in == q_before:
        raise BenchError("reference driver deck: the detector put no charge into vctl")
    return t_ref[0] - t0, t_ckb[0] - t0, t_r2[0] - t_ref[0], (1 if q_in > q_before else -1)


def start_plan(run, state, n, fast=START_FAST, offset=REF_OFFSET, tol=FAST_TOL, corrections=1, pul_en=True,
               tag="phase"):
    """The whole deck's start: vctl and the junction moved for a ring `fast` above N f_ref (checked by a lean
    phase run, up to `corrections` more), the source's first edge time so that hold edges land `offset` after the
    ring's locking crossing, and pfd_rst's release just after the reference edge before the one whose r2
    edge meets the divider's first counted edge."""
    target = n * F_REF * (1 + fast)
    dv = (target - state["f"]) / state["kv"]
    vctl = state["vctl"] + dv
    progress("reference driver deck")
    d_pin, d_hold, d_r2, sign_pn = driver_delays(run, state["pw"], vctl)
    progress(f"ring snapshot and lean phase run at vctl {vctl:.4f} V")
    # The snapshot decks aim vctl from their own frequency (the lean phase run's within a few 1e-6), so
    # the phase run is run again only if it misses; each move of vctl counts as one correction, and a move
    # within SNAP_KEEP keeps the snapshot.
    v0 = vctl
    snap, _, snap_note, vctl, made = ring_snapshot(run, state["band"], vctl, n, f"{tag}_snap",
                                                  aim=(target, tol, state["kv"], corrections))
    dv += vctl - v0
    raw, div, f = phase_run(run, state["band"], vctl, n, tag, snap)
    for i in range(made, corrections):
        if abs(f / target - 1) <= tol:
            break
        dv2 = (target - f) / state["kv"]
        vctl += dv2
        dv += dv2
        progress(f"lean phase run gave {f / 1e9:.5f} GHz; again at vctl {vctl:.6f} V")
        if abs(f / target - 1) > SNAP_KEEP:
            snap, _, snap_note, _, _ = ring_snapshot(run, state["band"], vctl, n, f"{tag}{i + 2}_snap", start=snap)
        raw, div, f = phase_run(run, state["band"], vctl, n, f"{tag}{i + 2}", snap)
    if abs(f / target - 1) > tol:
        raise BenchError(f"lean phase run: the ring starts {f / target - 1:+.2e} from its aim after "
                         f"{corrections} correction(s) (tolerance {tol:.0e})")
    t_ring = 1.0 / f
    if state.get("lock_phase") is None:
        # the lock point: the sampler's hold edge on the zero of the sampled difference
        zeros = run.edges(raw, "di", 0.0, "fall" if sign_pn < 0 else "rise")
        d_align = d_hold
    else:
        # the tables' lock point: ref's rising edge lock_phase past the rising zero of p1 - n1
        zeros = [c + state["lock_phase"] / (2 * math.pi) * t_ring for c in run.edges(raw, "d1", 0.0, "rise")]
        d_align = d_pin
    if len(zeros) < 10:
        raise BenchError("lean phase run: too few ring crossings")
    t_div = div[1] if len(div) > 1 else div[0] + 2 * n * t_ring
    # The reference edge whose r2 edge meets the divider's first counted edge (the FLL's centre) gets its
    # hold edge `offset` after the ring crossing nearest there, so that both loops start near their lock
    # points; the crossings are extrapolated at the measured period past the lean run's end.
    hold_meet = t_div - d_r2 - d_pin + d_align
    z_meet = zeros[-1] + round((hold_meet - offset - zeros[-1]) / t_ring) * t_ring
    # the same crossing family k reference cycles earlier, at the first reference edge after T_FIRST, where
    # the offset is set (the fast ring then gains 2 ps a cycle on it)
    k = int((z_meet - T_FIRST) // T_REF)
    z_first = min(zeros, key=lambda c: abs(c - (z_meet - k * n * t_ring)))
    t_src = (z_first + offset - d_align) % T_REF
    e_meet = t_src + round((t_div - d_r2 - d_pin - t_src) / T_REF) * T_REF
    # pfd_rst falls as the logic's ref-domain flop lets it go: just after the reference's rising edge one
    # cycle before the meeting edge, so the divide-by-2 rises first at the meeting edge. Released in ref's
    # low phase instead, the divide-by-2's output floats, the PFD's own recharge kicks it to about 0.16 V,
    # and at 105 C the PFD's up node leaks into a false up pulse (doc/failures.md).
    t_pfdrel = e_meet - T_REF + d_pin + T_CQ
    return dict(vctl=vctl, vz=state["vz"] + dv, f_start=f, t_src=t_src, t_pfdrel=t_pfdrel, d_pin=d_pin,
                d_hold=d_hold, d_r2=d_r2, dv=dv, sign_pn=sign_pn, ring_ic=ring_ic(snap), snap_note=snap_note,
                t_hold0=z_first + offset)


# ---------------------------------------------------------------- the start on the whole deck
SAMPLER = "x1.xdet.xs"  # the detector's sampler in the whole deck: pi, ni (its inverted taps), ckb (hold gate)
START_SAVE = f"v({SAMPLER}.pi) v({SAMPLER}.ni) v({SAMPLER}.ckb)"
T_CHECK = 12e-9         # the start's check run of the whole deck
T_SMEAS = 11.5e-9       # the start's frequency is measured over T_FIRST..T_SMEAS on the whole deck


def crossings(t, y, sense):
    """Times where y crosses zero, rising or falling, linear between points."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if sense == "rise":
        k = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    elif sense == "fall":
        k = np.nonzero((y[:-1] >= 0) & (y[1:] < 0))[0]
    else:
        raise BenchError(f"crossings: sense {sense!r}")
    return t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k])


def start_fast(edges, t, v, v_start, kvf, period):
    """The ring's frequency above 1/period at vctl = v_start, from the output's rising edges: their timing
    error e on the grid of `period`, less what vctl's excursions from v_start give through K_v
    (e = -kvf int_0^t (vctl - v_start) dt - x t + c, kvf = K_v / f), is a line whose slope is -x."""
    edges, t, v = (np.asarray(a, float) for a in (edges, t, v))
    if len(edges) < 20 or len(t) < 2 or len(t) != len(v) or not np.all(np.isfinite(v)):
        raise BenchError(f"start frequency: {len(edges)} output edges, {len(t)} vctl points")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise BenchError("start frequency: the output edges fall outside vctl's record")
    k = np.round((edges - edges[0]) / period)
    if np.any(np.diff(k) != 1):
        raise BenchError("start frequency: an output edge is missing or doubled")
    e = edges - edges[0] - k * period
    integ = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1] - 2 * v_start) * np.diff(t))])
    b, _ = np.polyfit(edges, e + kvf * np.interp(edges, t, integ), 1)
    return -b


def start_offset(holds, zeros, t_aim, t_ring):
    """The reference offset where the start sets it: the hold edge nearest t_aim less the nearest locking
    crossing of the ring (positive: the hold edge after the crossing). Both edges must be there: a hold edge
    within a quarter reference cycle of t_aim, crossings on both sides of it within a ring period."""
    holds, zeros = np.asarray(holds, float), np.asarray(zeros, float)
    if len(holds) == 0 or len(zeros) == 0:
        raise BenchError(f"start offset: {len(holds)} hold edges, {len(zeros)} ring crossings")
    h = holds[np.argmin(abs(holds - t_aim))]
    if abs(h - t_aim) > T_REF / 4:
        raise BenchError(f"start offset: no hold edge near {t_aim * 1e9:.4f} ns (nearest {h * 1e9:.4f} ns)")
    before, after = zeros[zeros <= h], zeros[zeros > h]
    if len(before) == 0 or len(after) == 0 or h - before[-1] > t_ring or after[0] - h > t_ring:
        raise BenchError(f"start offset: no ring crossing on both sides of the hold edge at {h * 1e9:.4f} ns")
    z = before[-1] if h - before[-1] <= after[0] - h else after[0]
    return h - z


def measure_start(run, raw, state, plan, n, t1=T_SMEAS):
    """The start as the whole deck (raw, saved with START_SAVE) ran it: the ring's frequency above N f_ref at
    the start's vctl over T_FIRST..t1, and the reference offset at the hold edge where the start sets it."""
    period = 1.0 / (n * F_REF)
    edges = run.edges(raw, "clk_out", run.vdd / 2, "rise", T_FIRST, t1)
    rows = run.blumeas("table", raw, "vctl", f"{SAMPLER}.pi", f"{SAMPLER}.ni")[1]
    tab = np.array([[float(x) for x in r.split()] for r in rows])
    if tab.ndim != 2 or tab.shape[1] != 4:
        raise BenchError("start: the whole deck's table of vctl, pi and ni is garbled")
    tab = tab[tab[:, 0] <= t1 + period]
    holds = run.edges(raw, f"{SAMPLER}.ckb", run.vdd / 2, "fall", 0.0, t1)
    zeros = crossings(tab[:, 0], tab[:, 2] - tab[:, 3], "fall" if plan["sign_pn"] < 0 else "rise")
    fast = start_fast(edges, tab[:, 0], tab[:, 1], plan["vctl"], state["kv"] / (n * F_REF), period)
    return fast, start_offset(holds, zeros, plan["t_hold0"], period)


def start_gate(fast, offset, fast_aim=START_FAST, offset_aim=REF_OFFSET):
    """Review H1: a start outside its tolerance fails the bench."""
    bad = []
    if not abs(fast - fast_aim) <= FAST_TOL:
        bad.append(f"the ring {fast * 1e6:.1f} ppm fast against {fast_aim * 1e6:.0f} +- {FAST_TOL * 1e6:.0f}")
    if not abs(offset - offset_aim) <= OFFSET_TOL:
        bad.append(f"the reference offset {offset * 1e12:.2f} ps against {offset_aim * 1e12:.0f} +- "
                   f"{OFFSET_TOL * 1e12:.1f}")
    if bad:
        raise BenchError("the whole deck's start misses its aim: " + "; ".join(bad))


def start_check(run, state, plan, n, pul_en=True):
    """The whole deck to T_CHECK from the plan's start, measured as measure_start; returns the plan with
    vctl and the junction moved by the frequency's miss over K_v and the reference's edges (and pfd_rst's
    release) moved by the offset's miss, the crossing's own move with the new frequency allowed for, and
    the check's two figures."""
    raw, _ = whole_deck(run, state, plan, n, t_stop=T_CHECK, pul_en=pul_en, tag="loop_check",
                        extra_save=START_SAVE)
    fast, offset = measure_start(run, raw, state, plan, n)
    dfast = START_FAST - fast
    dv = dfast * n * F_REF / state["kv"]
    shift = REF_OFFSET - offset - dfast * plan["t_hold0"]
    progress(f"start check (whole deck to {T_CHECK * 1e9:.0f} ns): the ring {fast * 1e6:+.1f} ppm, offset "
             f"{offset * 1e12:.2f} ps; vctl {dv * 1e3:+.3f} mV, reference edges {shift * 1e12:+.2f} ps")
    return dict(plan, vctl=plan["vctl"] + dv, vz=plan["vz"] + dv, dv=plan["dv"] + dv, t_src=plan["t_src"] + shift,
                t_pfdrel=plan["t_pfdrel"] + shift, t_hold0=plan["t_hold0"] + shift, check_fast=fast,
                check_offset=offset)


# ---------------------------------------------------------------- power by block
# Only the final whole deck carries the ammeters: it includes copies of the three levels (metered_level),
# each leaf instance on a supply net of its own fed from vdd through a 0 V source. They are no part of the
# circuit, but they change the solver's matrix and so its rounding: in divider.sp itself they moved the lean
# decks' ring snapshot from settled (+2.0e-6 over 4 ns, after 24 ns) to unsettled after 36 ns (+6.1e-6;
# tolerance 3e-6) at tt, band 11, vctl 0.300 V (Design failures, Power by block). So blocks/ keeps the
# levels without them, and every other deck (the lean decks, the check run, agree's and the model's) is as
# before.
# Each block's ammeters in the whole deck (0 V sources below X1; their current flows from vdd into the
# block). The divider's own tap inverters and output buffer (divio) are no leaf block but draw from its
# supply, so they have an ammeter and a figure of their own. lpf has no supply pin and no figure. What is
# counted where a supply meets another: outbuf's figure includes charging the spine's input (its 48-fin gate
# and 20 fF of wire on clk_out), while the spine's own stage draws from vddl; the sampler, the pulser and the
# reference divide-by-2 (rdiv2) take ref from the reference driver on vddr, which charges their ref gates,
# so their figures hold their own stages only. Over the window's 25 whole reference cycles (500 output
# cycles) the charge on those gates returns, so neither figure carries another supply's current.
POWER_BLOCKS = [
    ("ring", ["vam_ring"]),
    ("sampler", ["xdet.vam_s"]),
    ("pulser", ["xdet.vam_p"]),
    ("gmcell", ["xdet.vam_g"]),
    ("div2", ["xdiv.vam_d2"]),
    ("div23", ["xdiv.vam_c0", "xdiv.vam_c1", "xdiv.vam_c2", "xdiv.vam_c3"]),
    ("divio", ["xdiv.vam_io"]),
    ("rdiv2", ["vam_r2"]),
    ("pfd", ["vam_pfd"]),
    ("dzd", ["vam_dzd"]),
    ("cp", ["vam_cp"]),
    ("bias", ["vam_bias"]),
    ("outbuf", ["vam_buf"]),
]
POWER_VECS = [f"i(v.x1.{a})" for _, ams in POWER_BLOCKS for a in ams]
POWER_SAVE = " ".join(POWER_VECS)
POWER_TOL = 0.01       # the blocks' sum against power_mw: by KCL they differ only by what no ammeter carries
LEVELS = ("detector", "divider", "blusampler")
VDD_TOKEN = re.compile(r"(?<=\s)vdd(?=\s|$)")


def metered_level(text, level):
    """One level's netlist text with an ammeter on each leaf instance's supply: the instance's vdd becomes
    vdd_NAME (NAME: the instance name less its X), fed from vdd by `Vam_NAME vdd vdd_NAME 0`; the level's own
    devices share vdd_io and Vam_io; an instance of another level keeps vdd (it has its own inside). An
    element on vdd of any other kind fails. Returns (text, ammeter names in order)."""
    out, ams, at = [], [], None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        code, sep, note = line.partition(" $")
        tok = code.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith(".") or "vdd" not in tok[1:]:
            out.append(line)
            if tok and tok[0].lower() == ".subckt":
                at = len(out)
            continue
        head = tok[0].lower()
        sub = [t for t in tok[1:] if "=" not in t and not t.lower().startswith("params:")][-1].lower()
        if head[0] == "x" and sub in LEVELS:
            out.append(line)
            continue
        if head[0] == "x" and sub in LEAVES:
            name = head[1:]
        elif head[0] in "nmrc":
            name = "io"
        else:
            raise BenchError(f"{level}.sp: {tok[0]} is on vdd and is neither a leaf block nor a device")
        out.append(VDD_TOKEN.sub(f"vdd_{name}", code) + sep + note)
        if name not in ams:
            ams.append(name)
    if at is None:
        raise BenchError(f"{level}.sp: no .subckt line")
    out[at:at] = ["* ammeters, no part of the circuit: each 0 V source carries one block's supply current"] + \
        [f"Vam_{a} vdd vdd_{a} 0" for a in ams]
    return "\n".join(out) + "\n", ams


def metered_levels(run):
    """The three levels with their ammeters, written to the run folder's metered/; the ammeters' current
    vectors in the whole deck must be POWER_VECS, each block's, or the bench fails. Returns the folder."""
    d = run.path("metered")
    os.makedirs(d, exist_ok=True)
    vecs = []
    prefix = {"blusampler": "x1.", "detector": "x1.xdet.", "divider": "x1.xdiv."}
    for lv in LEVELS:
        src = os.path.join(run.levels, lv + ".sp")
        text, ams = metered_level(open(src).read(), lv)
        with open(os.path.join(d, lv + ".sp"), "w") as f:
            f.write(f"* Generated by benches/loop.py (metered_level) from {src} for bench loop's whole deck.\n")
            f.write(text)
        vecs += [f"i(v.{prefix[lv]}vam_{a})" for a in ams]
    if sorted(vecs) != sorted(POWER_VECS):
        raise BenchError(f"power by block: the levels' ammeters {sorted(vecs)} are not the bench's {POWER_VECS}")
    return d


def avg_current(run, raw, vec, t0, t1):
    """One vector's time average over t0..t1 (blumeas avg); a missing, garbled or non-finite answer fails."""
    out = run.blumeas("avg", raw, vec, t0, t1)[0]
    if "avg" not in out or not math.isfinite(out["avg"]):
        raise BenchError(f"blumeas avg of {vec} over {t0:.4g}..{t1:.4g} s gave no average ({out})")
    return out["avg"]


def block_powers(currents, vdd):
    """mW of each block of POWER_BLOCKS from its ammeters' average currents (dict: vector -> A)."""
    missing = [v for v in POWER_VECS if v not in currents]
    if missing:
        raise BenchError(f"power by block: no average current for {missing}")
    return {cell: sum(currents[f"i(v.x1.{a})"] for a in ams) * vdd * 1e3 for cell, ams in POWER_BLOCKS}


def measure_power(run, raw, t0, t1):
    """The whole supply's power and each block's over t0..t1, mW: (total, {cell: mW})."""
    total = -avg_current(run, raw, "i(vdd)", t0, t1) * run.vdd * 1e3
    return total, block_powers({v: avg_current(run, raw, v, t0, t1) for v in POWER_VECS}, run.vdd)


def power_gate(blocks_mw, total_mw, tol=POWER_TOL):
    """The blocks' sum must meet the whole supply's power within tol (relative): a block whose supply is not
    behind an ammeter shows as a difference."""
    s = sum(blocks_mw.values())
    if not (total_mw > 0 and abs(s - total_mw) <= tol * total_mw):
        raise BenchError(f"power by block: the blocks sum to {s:.4f} mW against the supply's {total_mw:.4f} mW "
                         f"(tolerance {tol * 100:g} %): a block's supply is missing its ammeter")
    return s


# ---------------------------------------------------------------- the whole deck
def controls(state, n, t_pfdrel, pul_en):
    return f"""
Vdd vdd 0 {{vdd}}
{bits(state['band'], ['b0', 'b1', 'b2', 'b3'])}{bits(state['pw'], ['pw0', 'pw1', 'pw2'])}{bits(n - 16, ['n0', 'n1', 'n2', 'n3'])}
Vpe pul_en 0 {{{'vdd' if pul_en else '0'}}}
Vhold hold 0 0
Vdrst div_rst 0 PWL(0 {{vdd}} {T_DIVREL:.15e} {{vdd}} {T_DIVREL + 20e-12:.15e} 0)
Vprst pfd_rst 0 PWL(0 {{vdd}} {t_pfdrel:.15e} {{vdd}} {t_pfdrel + 20e-12:.15e} 0)
Vnar narrow 0 0
Vclr dz_clr 0 0
Ven bias_en 0 {{vdd}}
"""


def sim_time(log):
    """The simulated time ngspice last reported in its log (its progress lines), or None."""
    try:
        with open(log, "rb") as f:
            f.seek(0, 2)
            f.seek(max(0, f.tell() - 4096))
            tail = f.read().decode(errors="replace")
    except OSError:
        return None
    m = re.findall(r"Reference value\s*:\s*([-+0-9.eE]+)", tail)
    return float(m[-1]) if m else None


def run_with_progress(run, deck, t_stop, what, every=30.0):
    """run.ngspice on a long deck, reporting its simulated time on stderr; returns (raw, cpu seconds)."""
    log = deck[:-3] + ".log"
    done = threading.Event()
    t0 = time.time()

    def watch():
        while not done.wait(every):
            t = sim_time(log)
            if t is not None:
                progress(f"{what}: {t * 1e9:.1f} of {t_stop * 1e9:.0f} ns simulated after {time.time() - t0:.0f} s")

    threading.Thread(target=watch, daemon=True).start()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        raw = run.ngspice(deck, t_stop)
    finally:
        done.set()
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return raw, (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)


def op_hold(state, vdd):
    """The .ic lines of the whole deck's nodes with no DC path, held only while the operating point is
    solved: the reference divide-by-2 in reset (pfd_rst is high at t = 0), the ring's divider in reset and
    the pulser's delay-trim nodes of the code bits that are off. Without them the operating point failed
    (gmin and source stepping) for some vctl, a fraction of a mV apart, at tt (doc/failures.md)."""
    r2 = R2_IC.replace("v(xr2.", "v(x1.xr2.").replace("v(r2)", "v(x1.r2)").replace("{vdd}", f"{vdd:g}")
    ks = " ".join(f"v(x1.xdet.xp.k{i})=0" for i in range(3) if not (state["pw"] >> i) & 1)
    return r2 + div_reset_ic(vdd) + (f".ic {ks}\n" if ks else "")


def whole_deck(run, state, plan, n, t_stop=T_STOP, pul_en=True, t_step=None, step=0.0, tag="loop",
               options=OPTIONS, maxstep=MAXSTEP, extra_save="", levels_dir=None):
    """The whole transistor deck from the plan's start (the levels from levels_dir where given); returns
    (raw, cpu seconds)."""
    body = SPINE + f"""
.include {TAPLOAD}
{controls(state, n, plan['t_pfdrel'], pul_en)}{ref_source(plan['t_src'], t_stop, t_step, step)}{REF_DRIVER}
Vdl vddl 0 {{vdd}}
X1 vdd 0 ref clk_out b0 b1 b2 b3 pw0 pw1 pw2 pul_en n0 n1 n2 n3 hold div_rst pfd_rst narrow dz_clr
+ bias_en div_out aup adn vctl blusampler
Xsp vddl 0 clk_out spine
{plan['ring_ic']}.ic v(vctl)={plan['vctl']:.6f} v({junction_node(run)})={plan['vz']:.6f}
{op_hold(state, run.vdd)}.options {options}
.tran 0.5p {t_stop:.6e} 0 {maxstep}
.save v(clk_out) v(vctl) v(div_out) v(x1.r2) v(x1.upg) v(x1.dng) i(vdd) {extra_save}
"""
    deck = run.deck(tag, body, ["detector", "divider", "blusampler"], levels_dir)
    progress(f"whole deck {tag}: {t_stop * 1e9:.0f} ns")
    return run_with_progress(run, deck, t_stop, f"whole deck {tag}")


def bench():
    argv = sys.argv[1:]
    pul_en = "--pul-off" not in argv
    argv = [a for a in argv if a != "--pul-off"]
    run = Run("loop", argv)
    n = N_OF_CORNER[run.corner]
    c0 = cpu_children()
    mark = lap("")
    state = locked_state(run, n)
    mark = lap("state (search, secant, K_v)", mark)
    c1 = cpu_children()
    plan = start_plan(run, state, n, pul_en=pul_en)
    mark = lap("start plan (driver, snapshots, lean phase runs)", mark)
    progress("start check: the whole deck to its first reference cycles")
    plan = start_check(run, state, plan, n, pul_en=pul_en)
    mark = lap("start check", mark)
    c2 = cpu_children()
    raw, cpu = whole_deck(run, state, plan, n, pul_en=pul_en, extra_save=START_SAVE + " " + POWER_SAVE,
                          levels_dir=metered_levels(run))
    lap("whole deck", mark)
    progress(f"ngspice CPU: state {c1 - c0:.0f} s, start {c2 - c1:.0f} s, whole deck {cpu:.0f} s")
    progress("measuring the start")
    fast, offset = measure_start(run, raw, state, plan, n)
    figure("start_fast_ppm", fast * 1e6, "%.1f")
    figure("start_fast_err_ppm", (fast - START_FAST) * 1e6, "%.1f")
    figure("start_offset_ps", offset * 1e12, "%.2f")
    figure("start_offset_err_ps", (offset - REF_OFFSET) * 1e12, "%.2f")
    figure("start_lean_fast_ppm", (plan["f_start"] / (n * F_REF) - 1) * 1e6, "%.1f")
    figure("start_check_fast_ppm", plan["check_fast"] * 1e6, "%.1f")
    figure("start_check_offset_ps", plan["check_offset"] * 1e12, "%.2f")
    start_gate(fast, offset)
    progress("measuring")
    period = 1.0 / (n * F_REF)
    t0, t1 = T_SETTLE, T_SETTLE + T_WINDOW
    tie, _ = run.blumeas("tie", raw, "clk_out", run.vdd / 2, period, F_REF, t0, t1,
                         "--dump", run.path("tie.txt"))
    power_mw, blocks_mw = measure_power(run, raw, t0, t1)
    ups = run.edges(raw, "x1.upg", run.vdd / 2, "rise", t0, t1)
    dns = run.edges(raw, "x1.dng", run.vdd / 2, "rise", t0, t1)
    figure("n", n, "%d")
    figure("band", state["band"], "%d")
    figure("pw", state["pw"], "%d")
    figure("pul_en", int(pul_en), "%d")
    figure("vctl_lock_v", state["vctl"], "%.4f")
    figure("kv_ghz_per_v", state["kv"] / 1e9, "%.3f")
    figure("vctl_start_v", plan["vctl"], "%.4f")
    figure("ref_hold_delay_ps", plan["d_hold"] * 1e12, "%.1f")
    if state["source"] == "model search":
        figure("vctl_lo_v", state["w_lo"], "%.3f")
        figure("vctl_hi_v", state["w_hi"], "%.3f")
        figure("vmid_v", state["vmid"], "%.4f")
        figure("band_vmid_ghz", state["f_band_vmid"] / 1e9, "%.4f")
        figure("search_cal_fail", state["cal_fail"], "%d")
        figure("search_steps", len(state["search_bands"]), "%d")
        for i, (b, c) in enumerate(zip(state["search_bands"], state["search_counts"])):
            figure(f"search_band_step{i + 1}", b, "%d")
            figure(f"search_count_step{i + 1}", c, "%d")
        figure("search_bands_measured", len(set(state["search_bands"])), "%d")
        figure("div_first_edges", state["div"]["div_first_edges"], "%d")
        figure("div_first_extra_ps", state["div"]["div_first_extra_s"] * 1e12, "%.2f")
        figure("search_cpu_s", state["search_cpu"], "%.0f")
        figure("search_model_s", state["model_s"], "%.2f")
    figure("tie_pp_ps", tie["tie_pp_ps"], "%.3f")
    figure("tie_rms_ps", tie["tie_rms_ps"], "%.3f")
    figure("spur_dbc", tie["spur_dbc"], "%.2f")
    figure("spur_half_dbc", tie["spur_half_dbc"], "%.2f")
    figure("power_mw", power_mw, "%.3f")
    for cell, mw in blocks_mw.items():
        figure(f"power_{cell}_mw", mw, "%.4f")
    figure("power_blocks_sum_mw", sum(blocks_mw.values()), "%.4f")
    figure("fll_pulses", len(ups) + len(dns), "%d")
    figure("deck_cpu_s_per_ns", cpu / (T_STOP * 1e9), "%.2f")
    figure("runtime_s", run.runtime(), "%.0f")
    power_gate(blocks_mw, power_mw)


if __name__ == "__main__":
    main(bench)
