"""Block tables of one corner for the loop model (architecture section 7): ring.csv, detector.csv, pump.csv
and blocks.csv, in the format fixed for the model (one folder a corner, CSV with a header line).

Each table has its function, which takes a spice.Run (header and cells of the corner, from signoff or by
hand) and writes its CSV into a folder; every figure comes from a transient or DC run of this corner's
transistors. Port lists are read from the netlist at run time, so a block that gains a port (the pump's
junction output, the filter's junction) is wired by name, and a port the bench cannot place fails the run.
The ring's phase counts from its lock point: the detector's phase 0 and the divider's ring edges are the
instants it passes lock_phase_rad after the rising zero crossing of p1 - n1. Ref's edges are read at the
IP's ref pin, behind two tapload inverters (benches/tapload.sp, as in the loop and agree benches) from the
bench's source, on their own supply (F5).
"""
import math
import os
import re

import numpy as np

from spice import BenchError

F_REF = 250e6
T_REF = 1.0 / F_REF
BANDS = 16
OPTIONS = "method=trap chgtol=1e-17"   # mixed decks: doc/failures.md, doc/stepcheck.md
MAXSTEP_MIXED = "2p"
MAXSTEP_RING = 4e-12                    # ring alone, as the vco bench: 50 points a cycle at 5 GHz

TAPS = ["p1", "n1", "p2", "n2", "p3", "n3"]

# The tap-loading rule's inverter, also the reference driver stage (as the loop and agree benches use it).
TAPLOAD = ".include " + os.path.join(os.path.dirname(os.path.abspath(__file__)), "tapload.sp") + "\n"
REF_DRIVER = "Vddr vddr 0 {vdd}\n"


# ---------------------------------------------------------------------------------------------- netlist
def _subckt_lines(run, cell):
    """The lines of .subckt cell ... .ends in the run's netlist, continuation lines joined."""
    text = open(run.netlist).read()
    lines, joined = text.splitlines(), []
    for l in lines:
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:]
        else:
            joined.append(l)
    out, inside = [], False
    for l in joined:
        t = l.split()
        if not t:
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1].lower() == cell:
            inside = True
        if inside:
            out.append(l)
            if t[0].lower() == ".ends":
                return out
    raise BenchError(f"no .subckt {cell} in {run.netlist}")


def ports(run, cell):
    """The port names of a leaf block, as its .subckt line gives them."""
    t = _subckt_lines(run, cell)[0].split()[2:]
    p = []
    for x in t:
        if x.lower() == "params:" or "=" in x:
            break
        p.append(x.lower())
    return p


def inst(run, name, cell, conn):
    """An instance line of cell with its ports wired by name from conn; an unknown port fails the run."""
    nets = []
    for p in ports(run, cell):
        if p not in conn:
            raise BenchError(f"{cell} has a port {p!r} that this bench does not know how to drive")
        nets.append(conn[p])
    return f"X{name} " + " ".join(nets) + f" {cell}"


def header_params(run):
    pr = {}
    for l in open(run.header):
        m = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", l, re.I)
        if m:
            pr[m.group(1).lower()] = spice_number(m.group(2))
    return pr


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(s):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", s.strip().lower())
    if not m:
        raise BenchError(f"not a number: {s!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def spice_value(expr, params):
    """A device value: a number with a SPICE suffix, or {expression} in the header's parameters."""
    e = expr.strip()
    if not (e.startswith("{") and e.endswith("}")):
        return spice_number(e)
    num = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])")
    body = num.sub(lambda m: repr(float(m.group(1) + (m.group(2) or "")) * _SUFFIX.get(m.group(3) or "", 1.0)),
                   e[1:-1].lower())
    names = set(re.findall(r"[a-z_]\w*", num.sub("0", e[1:-1].lower())))
    unknown = names - set(params)
    if unknown:
        raise BenchError(f"value {expr!r} names {sorted(unknown)}, not in the header's parameters")
    return float(eval(body, {"__builtins__": {}}, dict(params)))


def filter_values(run):
    """Rz, Cz and Cp of the filter as the netlist gives them at this corner: Rz is the resistor from vctl
    to the junction, Cz all capacitance from the junction to vss, Cp all from vctl to vss (the filter's
    own wire capacitances included)."""
    pr = header_params(run)
    lines = _subckt_lines(run, "lpf")
    pl = ports(run, "lpf")
    vctl, vss = pl[0], pl[1]
    rz, cz, cp, junction = [], 0.0, 0.0, None
    for l in lines[1:-1]:
        t = l.split()
        if not t or t[0][0] in "*$;.":
            continue
        kind = t[0][0].lower()
        a, b = t[1].lower(), t[2].lower()
        if kind == "r" and vctl in (a, b):
            junction = b if a == vctl else a
            rz.append(spice_value(t[3], pr))
    if len(rz) != 1:
        raise BenchError(f"lpf: expected one resistor at {vctl}, found {len(rz)}")
    for l in lines[1:-1]:
        t = l.split()
        if not t or t[0][0].lower() != "c":
            continue
        a, b = t[1].lower(), t[2].lower()
        v = spice_value(t[3], pr)
        if {a, b} == {junction, vss}:
            cz += v
        elif {a, b} == {vctl, vss}:
            cp += v
    if cz <= 0 or cp <= 0:
        raise BenchError("lpf: no capacitance found at the junction or at vctl")
    return rz[0], cz, cp, junction


def _ts(t):
    """A stop time as the deck writes it (%.6e), so that the run's end is checked against that value."""
    return float(f"{t:.6e}")


def bits(value, names):
    return "".join(f"V{n} {n} 0 {{{'vdd' if (value >> i) & 1 else '0'}}}\n" for i, n in enumerate(names))


def bias_inst(run, name="bias", en="vdd"):
    """The corner's bias block; any port beyond the six of architecture section 3 is brought out under
    its own name (a line the ring may share)."""
    conn = {"vdd": "vdd", "vss": "0", "en": en, "ib_gm": "ib_gm", "ib_cp": "ib_cp", "vmid": "vmid"}
    for p in ports(run, "bias"):
        conn.setdefault(p, p)
    return inst(run, name, "bias", conn)


def ring_inst(run, name, vctl, band_nets, taps, extra=None):
    conn = {"vdd": "vdd", "vss": "0", "vctl": vctl}
    conn.update({f"b{i}": band_nets[i] for i in range(4)})
    conn.update(dict(zip(TAPS, taps)))
    extra_ports = [p for p in ports(run, "ring") if p not in conn]
    bias_ports = ports(run, "bias")
    for p in extra_ports:
        if p in bias_ports:
            conn[p] = p           # a line from the bias block, by the same name
    if extra:
        conn.update(extra)
    return inst(run, name, "ring", conn), any(p in bias_ports for p in extra_ports)


# ------------------------------------------------------------------------------------------------- ring
# Ring: one transient per band with vctl stepped and held (as benches/vco.py), the ring's taps loaded by
# the tap-loading rule. Levels: the seven window points and 0..vdd in steps of vdd/7 outside the window,
# more points where the tuning curve bends (the window), fewer where it is flat (the ends).
R_SETTLE = 0.25e-9     # the ring settles within 0.25 ns of a step (1.3 ns holds agreed with the vco bench's 2 ns)
R_HOLD = 0.9e-9        # shortest hold; the frequency is the edge rate over the hold after R_SETTLE
R_PERIODS = 2.8        # a hold's measured part spans this many periods of the band's slowest point
R_STARTUP = 2.0e-9     # the first hold's extra time: the ring runs fast for up to 1.6 ns after t = 0
R_RAMP = 20e-12


def ring_levels(lo, hi, vdd):
    w = hi - lo
    win = [lo, lo + 0.1 * w, lo + 0.3 * w, 0.5 * (lo + hi), hi - 0.3 * w, hi - 0.1 * w, hi]
    # outside the window the curve is flat below (the tail is off) and bends gently above: 0, and
    # vdd k/7 above hi + 0.05 V, with lo/2 only where the low end is long
    below = [0.0] + ([0.5 * lo] if lo > 0.2 else [])
    above = [vdd * k / 7 for k in range(1, 8) if vdd * k / 7 > hi + 0.05]
    out = sorted(set(below + win + above))
    # hold order: mid-window first (start-up), then upward, then the low end
    mid = 0.5 * (lo + hi)
    order = [mid] + [v for v in out if v > mid] + [v for v in out if v < mid]
    return order


def _ring_deck(run, band, order, with_bias, hold, maxstep=MAXSTEP_RING):
    pwl, t = [], 0.0
    holds = []
    for i, v in enumerate(order):
        h = hold + (R_STARTUP if i == 0 else 0.0)   # the first hold also starts the ring
        pwl.append(f"{t + (R_RAMP if i else 0.0):.6e} {v:.6f}")
        pwl.append(f"{t + h:.6e} {v:.6f}")
        holds.append((v, t + h - (hold - R_SETTLE), t + h))
        t += h
    line, _ = ring_inst(run, "r", "vctl", ["b0", "b1", "b2", "b3"], TAPS)
    body = TAPLOAD + f"""
Vdd vdd 0 {{vdd}}
Vld vld 0 {{vdd}}
Vctl vctl 0 pwl({' '.join(pwl)})
{bits(band, ['b0', 'b1', 'b2', 'b3'])}{line}
{bias_inst(run) if with_bias else ''}
""" + "".join(f"Xl_{n} vld 0 {n} ly_{n} tapload\n" for n in TAPS) + f"""
Bpd pd 0 V=v(p1)-v(n1)
.options method=trap
.tran 1p {t:.6e} 0 {maxstep:.1e}
.save v(pd)
"""
    tag = "" if maxstep == MAXSTEP_RING else f"_{maxstep * 1e12:.0f}ps"
    return run.deck(f"ring_b{band:02d}{tag}", body), holds, _ts(t)


def _ring_freqs(run, raw, holds):
    """Frequency at each hold (0 for fewer than two rising edges) and whether a hold had fewer than three."""
    pts, short = [], False
    for v, m0, m1 in holds:
        e = run.edges(raw, "pd", 0.0, "rise", m0, m1)
        if len(e) >= 3:
            f = 1.0 / float(np.polyfit(np.arange(len(e)), e, 1)[0])
        elif len(e) == 2:
            f, short = 1.0 / (e[1] - e[0]), True
        else:
            f, short = 0.0, True
        pts.append((v, f))
    return pts, short


def _ring_4ps(run, lo, hi):
    """The ring at 4 ps steps: {band: [(vctl, f), ...]}, the levels, each band's hold. Bands run from
    the fastest down, each hold sized from the band above (R_PERIODS of its slowest point); a band with a
    point short of three edges runs again with holds sized from its own slowest point. A point with fewer
    than two rising edges over such a hold is a stopped ring (0)."""
    order = ring_levels(lo, hi, run.vdd)
    _, with_bias = ring_inst(run, "r", "vctl", ["b0", "b1", "b2", "b3"], TAPS)
    table, f_slow, hold_of = {}, None, {}
    for band in range(BANDS - 1, -1, -1):
        hold = R_HOLD if f_slow is None else max(R_HOLD, R_SETTLE + R_PERIODS / (0.9 * f_slow))
        for attempt in range(2):
            deck, holds, tstop = _ring_deck(run, band, order, with_bias, hold)
            raw = run.ngspice(deck, tstop)
            pts, short = _ring_freqs(run, raw, holds)
            running = [f for _, f in pts if f > 0]
            if not short or not running:
                break
            hold = R_SETTLE + R_PERIODS / (0.9 * min(running))
        if pts[0][1] <= 0:
            raise BenchError(f"ring band {band}: no oscillation at mid-window")
        table[band] = sorted(pts)
        hold_of[band] = hold
        f_slow = min(f for _, f in pts if f > 0)
    return table, order, hold_of, with_bias


def ring_table(run, lo, hi, out):
    """ring.csv: band, vctl_v, freq_hz, every band at 4 ps steps, brought to the 2 ps decks' frequency
    (ring_step_correction); returns the table and the correction at the detector's band, mid-window."""
    table, order, hold_of, with_bias = _ring_4ps(run, lo, hi)
    band = choose_point(run, table, lo, hi)[0]
    table, step_ppm = ring_step_correction(run, table, order, hold_of, with_bias, band)
    with open(os.path.join(out, "ring.csv"), "w") as f:
        f.write("band,vctl_v,freq_hz\n")
        for b in range(BANDS):
            for v, fr in table[b]:
                f.write(f"{b},{v:.6f},{fr:.6e}\n")
    return table, step_ppm


# The whole-loop decks run at 2 ps, where the ring runs 0.04-0.13 % faster than at the table's 4 ps (the
# trapezoidal method's phase error grows as (f h)^2). One band, the detector's, runs again at 2 ps; at
# each level the ratio gives c in f_2ps = f_4ps (1 + c f_4ps^2), applied to every band. Against 2 ps runs of
# bands 0 and 15 at tt this left 14-90 ppm of the 400-1260 ppm.
def ring_step_correction(run, table, order, hold_of, with_bias, band):
    deck, holds, tstop = _ring_deck(run, band, order, with_bias, hold_of[band], maxstep=2e-12)
    pts, _ = _ring_freqs(run, run.ngspice(deck, tstop), holds)
    f2 = dict(pts)
    c = {}
    for v, f4 in table[band]:
        if f4 > 0:
            if not f2.get(v, 0) > 0:
                raise BenchError(f"ring band {band} at 2 ps: no oscillation at vctl {v:.3f} V")
            c[v] = (f2[v] / f4 - 1.0) / f4 ** 2
    if order[0] not in c:
        raise BenchError(f"ring band {band}: no oscillation at mid-window")
    # a level where the detector's band stopped takes the nearest level's c
    cv = {v: c[v] if v in c else c[min(c, key=lambda u: abs(u - v))] for v, _ in table[band]}
    new = {b: [(v, f * (1.0 + cv[v] * f * f)) for v, f in pts_b] for b, pts_b in table.items()}
    return new, 1e6 * c[order[0]] * dict(table[band])[order[0]] ** 2


# ------------------------------------------------------------------------------ pump, window and vmid
# One DC sweep of vctl from 0 to vdd: the gm cell (pul high, 20 mV differential input about vdd/2), the
# pump with upg high and the pump with dng high, all on the corner's bias block, their outputs at the
# swept vctl (as benches/window.py). A pump with a junction output (a seventh port) has it held at the
# same voltage, its current read as well. The control window is window.py's rule on these currents. The
# same sweep gives vmid, the gm cell's leakage with its pulse off, and the hold switch's resistance.
def _cp_extra(run):
    extra = ports(run, "cp")[6:]
    if len(extra) > 1:
        raise BenchError(f"cp has ports {extra} beyond vctl; one junction output is the most this bench knows")
    return extra[0] if extra else None


def pump_table(run, out):
    """pump.csv: vctl_v, i_up_a, i_dn_a, i_up_z_a, i_dn_z_a (positive in each pump's own direction: up
    into the node, dn out of it); returns (v, currents, vmid) for the window."""
    z = _cp_extra(run)
    up = {"vdd": "vdd", "vss": "0", "upg": "vdd", "dng": "lo", "ib": "ib_cp", "vctl": "ou"}
    dn = {"vdd": "vdd", "vss": "0", "upg": "lo", "dng": "vdd", "ib": "ib_cp", "vctl": "od"}
    if z:
        up[z], dn[z] = "zu", "zd"
    gm = {"vdd": "vdd", "vss": "0", "sp": "sp", "sn": "sn", "pul": "vdd", "ib": "ib_gm", "vctl": "og"}
    gmo = dict(gm, pul="lo", vctl="oo")     # pulse off: the gm cell's leakage into vctl
    body = f"""
Vdd vdd 0 {{vdd}}
{bias_inst(run)}
Vsp sp 0 {{vdd/2 + 0.01}}
Vsn sn 0 {{vdd/2 - 0.01}}
Vlo lo 0 0
{inst(run, 'g', 'gmcell', gm)}
{inst(run, 'go', 'gmcell', gmo)}
{inst(run, 'u', 'cp', up)}
{inst(run, 'd', 'cp', dn)}
Ehm hm 0 vmid 0 1
Vh vh hm 0.02
{_filter_inst(run, 'vh', 0.0, hold='vdd', junction='hz', ic=False)}
Vog og 0 0.35
Eou ou 0 og 0 1
Eod od 0 og 0 1
Eoo oo 0 og 0 1
""" + ("Ezu zu 0 og 0 1\nEzd zd 0 og 0 1\n" if z else "") + f"""
.dc Vog 0 {{vdd}} 5m
.save v(og) v(vmid) i(Vh) i(Eoo) i(Vog) i(Eou) i(Eod){' i(Ezu) i(Ezd)' if z else ''}
"""
    raw = run.ngspice(run.deck("pump", body))
    vecs = ["og", "vmid", "i(vh)", "i(eoo)", "i(vog)", "i(eou)", "i(eod)"] + (["i(ezu)", "i(ezd)"] if z else [])
    d = np.array([[float(x) for x in l.split()] for l in run.blumeas("sweep", raw, *vecs)[1]])
    if d.ndim != 2 or d.shape[1] != len(vecs) or len(d) < 100:
        raise BenchError("pump sweep: columns or points missing")
    v, vmid = d[:, 0], float(np.median(d[:, 1]))
    # the hold switch: 20 mV across Rz and the switch in series (Cz open at DC)
    i_h = float(np.median(np.abs(d[:, 2])))
    hold_ohm = 0.02 / i_h - filter_values(run)[0] if i_h > 0 else -1.0
    if not hold_ohm > 0:
        raise BenchError("the filter's hold switch resistance could not be measured")
    i_off = (d[:, 0].copy(), d[:, 3])         # into vctl
    d = np.delete(d, [2, 3], axis=1)
    # magnitudes in each pump's own direction; at the rails, where a pump has no headroom, its off
    # leakage (nA or less, the other way) is written as 0
    i_up, i_dn = np.maximum(d[:, 3], 0.0), np.maximum(-d[:, 4], 0.0)
    i_upz = np.maximum(d[:, 5], 0.0) if z else np.zeros_like(v)
    i_dnz = np.maximum(-d[:, 6], 0.0) if z else np.zeros_like(v)
    with open(os.path.join(out, "pump.csv"), "w") as f:
        f.write("vctl_v,i_up_a,i_dn_a,i_up_z_a,i_dn_z_a\n")
        for k in range(0, len(v), 2):          # 10 mV a row
            f.write(f"{v[k]:.4f},{i_up[k]:.6e},{i_dn[k]:.6e},{i_upz[k]:.6e},{i_dnz[k]:.6e}\n")
    # the window counts the junction outputs too, as benches/window.py
    win = [d[:, 2], d[:, 3], d[:, 4]] + ([d[:, 5], d[:, 6]] if z else [])
    return v, win, vmid, (v, i_up, i_dn, i_upz, i_dnz), hold_ohm, i_off


# ------------------------------------------------------------------------------------------- detector
# What is measured and what is scaled:
#  1. A pre-run (ring at the chosen band and vctl, sampler, gm cell with its pulse held off, the reference
#     through two tapload inverters into the sampler and the reference divide-by-2) walks the hold edge once
#     through 2 pi in DP_WALK short cycles. It gives the ring's rising crossings (to place the later
#     decks' edges), the held sp - sn against phase and the held common mode at its falling zero.
#  2. The scale of every code: pulser, gm cell and filter with sp, sn from sources at that common mode
#     +- DV/2, two cycles a code. The reference code's two charges also give the gm cell's input offset,
#     and the phase where the held sp - sn equals it estimates the lock point.
#  3. The whole detector (ring, sampler, pulser, gm cell, bias, the real filter) at the reference code
#     DET_CODE: one cycle at each phase of DET_PHASES about that estimate, dense where the gm cell is
#     linear. Its charge per cycle against the measured phase is the measured curve; its falling zero is
#     the lock point, phase 0 of the table. The charge against phase of code c is s_c Q_ref(phase) + o_c,
#     with s_c the ratio of the codes' charge differences at +-DV (the sampler's slope is the same for
#     every code) and o_c the difference of their zero-input charges; the phase axis is the reference
#     code's lock point for every code.
# The cycles are shorter than the reference's 4 ns (the ring runs throughout, at 2 ps steps): each cycle's
# charge adds the gm cell's DC leakage with its pulse off (from the DC sweep) over the missing time, so the
# table holds the charge of one 4 ns reference cycle.
DET_CODE = 3
DET_F = 4.5e9                  # middle of 4.0-5.0 GHz (N = 18)
DP_WALK = 24                   # pre-run cycles
DP_CYCLE = 0.8e-9
RING_SETTLED = 2.0e-9          # the reworked ring runs fast for up to 1.6 ns after t = 0
DP_START = RING_SETTLED + 0.2e-9
DET_CYCLE = 1.2e-9             # whole-detector cycles
DET_PHASES = [0.0, -0.03, 0.03, -0.07, 0.07, -0.15, 0.15, -0.6, 0.6, -1.8, 1.8, math.pi]
SC_CYCLE = 0.8e-9              # code-scale cycles
SC_DV = 0.04                   # differential input of the code-scale cycles, V (gm cell near linear)
EDGE = 20e-12


def ring_ic(prefix=""):
    """Tap states at t = 0 (operating point solved with these held), the same in every ring deck here."""
    return (f".ic v({prefix}p1)=0 v({prefix}n1)={{vdd}} v({prefix}p2)={{vdd}} v({prefix}n2)=0 "
            f"v({prefix}p3)=0 v({prefix}n3)={{vdd}}\n")


def ref_source(rises, t_high, tstop):
    """PWL reference at the bench's source: 0 .. vdd with EDGE ramps, rising at each of rises."""
    pts = ["0 0"]
    for r in rises:
        f = r + t_high
        pts += [f"{r:.15e} 0", f"{r + EDGE:.15e} {{vdd}}", f"{f:.15e} {{vdd}}", f"{f + EDGE:.15e} 0"]
    return "Vrs rs 0 PWL(" + " ".join(pts) + ")\nXri1 vddr 0 rs rsb tapload\nXri2 vddr 0 rsb ref tapload\n"


def choose_point(run, table, lo, hi, target=DET_F):
    """Band and vctl where the ring runs at target, nearest the window's middle; else the nearest frequency
    inside the window."""
    mid, best = 0.5 * (lo + hi), None
    for b, pts in table.items():
        v = np.array([p[0] for p in pts])
        f = np.array([p[1] for p in pts])
        grid = np.linspace(lo, hi, 57)
        fg = np.interp(grid, v, f)
        for vv, ff in zip(grid, fg):
            key = (abs(ff - target) / target > 2e-3, abs(ff - target) if abs(ff - target) / target > 2e-3
                   else abs(vv - mid))
            if best is None or key < best[0]:
                best = (key, b, vv, ff)
    _, band, v0, f0 = best
    # refine vctl on the band's curve
    pts = table[band]
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    if f.min() <= target <= f.max() and np.all(np.diff(f) > 0):
        v0 = float(np.interp(target, f, v))
        v0 = min(max(v0, lo), hi)
        f0 = float(np.interp(v0, v, f))
    return band, float(v0), float(f0)


def _phases(cross, t_list):
    """Ring phase (0..2 pi after the last rising crossing of p1 - n1) at each time of t_list."""
    cross = np.asarray(cross)
    out = []
    for t in t_list:
        k = np.searchsorted(cross, t) - 1
        if k < 0 or k + 1 >= len(cross):
            raise BenchError(f"no ring crossings around {t:.4g} s")
        out.append(2 * math.pi * (t - cross[k]) / (cross[k + 1] - cross[k]))
    return np.array(out)


def _gm_conn(run, out_net, pul, sp="sp", sn="sn", ib="ib_gm"):
    return {"vdd": "vdd", "vss": "0", "sp": sp, "sn": sn, "pul": pul, "ib": ib, "vctl": out_net}


def _samp_conn(p="p1", n="n1"):
    return {"vdd": "vdd", "vss": "0", "ref": "ref", "p": p, "n": n, "sp": "sp", "sn": "sn"}


def _pulser_conn(pw="pw"):
    return {"vdd": "vdd", "vss": "0", "ref": "ref", "en": "vdd", "pw0": f"{pw}0", "pw1": f"{pw}1",
            "pw2": f"{pw}2", "pul": "pul"}


def _r2_load(run):
    """The reference divide-by-2 on ref, toggling as in the IP after a reset at the start (its dynamic
    nodes have no DC path at the operating point)."""
    return (inst(run, "r2", "div2", {"vdd": "vdd", "vss": "0", "ck": "ref", "rst": "r2rst", "q": "r2",
                                     "qb": "r2b"}) +
            "\nVr2rst r2rst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)\n")


def _ring_with_loads(run, band, vctl, load_p1n1=False, load_p2n2=True, with_bias=False):
    """The ring at band, its taps loaded by the rule; the bias block too where the ring takes a line from
    it and the deck has none."""
    line, needs_bias = ring_inst(run, "ring", vctl, ["b0", "b1", "b2", "b3"], TAPS)
    if needs_bias and not with_bias:
        line += "\n" + bias_inst(run)
    taps = (["p1", "n1"] if load_p1n1 else []) + (["p2", "n2"] if load_p2n2 else []) + ["p3", "n3"]
    return (line + "\n" + bits(band, ["b0", "b1", "b2", "b3"]) +
            "".join(f"Xl_{n} vdd 0 {n} ly_{n} tapload\n" for n in taps))


def detector_prerun(run, band, vctl, f0):
    """Step 1; returns dict(cross, theta0_est, cm, drv) where drv is the reference driver's delay."""
    T = 1.0 / f0
    m = round(DP_CYCLE / T)
    rises = [DP_START + k * (m * T + T / DP_WALK) for k in range(DP_WALK)]
    tstop = _ts(rises[-1] + DP_CYCLE)
    body = REF_DRIVER + TAPLOAD + f"""
Vdd vdd 0 {{vdd}}
Vc vctl 0 {vctl:.6f}
{_ring_with_loads(run, band, 'vctl')}
{inst(run, 's', 'sampler', _samp_conn())}
Iib vdd ibx 10u
Nib ibx ibx 0 0 nmos_lvt l=20n nfin=2
{inst(run, 'g', 'gmcell', _gm_conn(run, 'gout', '0', ib='ibx'))}
Vgo gout 0 {vctl:.6f}
{_r2_load(run)}
{ref_source(rises, DP_CYCLE / 2, tstop)}
Bd d1 0 V=v(p1)-v(n1)
Bs ds 0 V=v(sp)-v(sn)
Bc cs 0 V=0.5*(v(sp)+v(sn))
{ring_ic()}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(d1) v(ds) v(cs) v(ref) v(rs)
"""
    raw = run.ngspice(run.deck("det_pre", body), tstop)
    cross = run.edges(raw, "d1", 0.0, "rise")
    tr = run.edges(raw, "ref", run.vdd / 2, "rise")
    ts = run.edges(raw, "rs", run.vdd / 2, "rise")
    if len(tr) != DP_WALK or len(ts) != DP_WALK or len(cross) < 20:
        raise BenchError("detector pre-run: reference or ring edges missing")
    p = np.diff(np.array(cross)[np.array(cross) > RING_SETTLED])
    if len(p) < 10 or np.max(np.abs(p - np.median(p))) > 0.01 * np.median(p):
        raise BenchError(f"detector pre-run: the ring's period still moves by more than 1 % after "
                         f"{RING_SETTLED * 1e9:.1f} ns")
    drv = float(np.mean(np.array(tr) - np.array(ts)))
    th = _phases(cross, tr)
    table = run.blumeas("table", raw, "ds", "cs")[1]
    arr = np.array([[float(x) for x in l.split()] for l in table])
    held = np.interp(np.array(tr) + 60e-12, arr[:, 0], arr[:, 1])
    cm = np.interp(np.array(tr) + 60e-12, arr[:, 0], arr[:, 2])
    order = np.argsort(th)
    th_s, h_s, cm_s = th[order], held[order], cm[order]
    # falling zero of the held differential (current into vctl falls as the ring gets early)
    theta0 = None
    for i in range(len(th_s)):
        j = (i + 1) % len(th_s)
        if h_s[i] > 0 >= h_s[j]:
            t_i, t_j = th_s[i], th_s[j] + (2 * math.pi if j == 0 else 0.0)
            theta0 = (t_i + (t_j - t_i) * h_s[i] / (h_s[i] - h_s[j])) % (2 * math.pi)
            cm0 = 0.5 * (cm_s[i] + cm_s[j])
            break
    if theta0 is None:
        raise BenchError("detector pre-run: the held sp - sn has no falling zero")
    return dict(cross=np.array(cross), theta0=theta0, cm=float(cm0), drv=drv, T=T,
                held=list(zip(th_s, h_s)))


def _held_crossing(held, level):
    """Phase (0..2 pi) where the pre-run's held sp - sn falls through level, nearest its falling zero."""
    th = np.array([h[0] for h in held])
    y = np.array([h[1] for h in held]) - level
    best = None
    for i in range(len(th)):
        j = (i + 1) % len(th)
        if y[i] > 0 >= y[j]:
            ti, tj = th[i], th[j] + (2 * math.pi if j == 0 else 0.0)
            z = (ti + (tj - ti) * y[i] / (y[i] - y[j])) % (2 * math.pi)
            if best is None or tj - ti < best[1]:
                best = (z, tj - ti)
    return None if best is None else best[0]


def _place(pre, phases, t0, cycle):
    """Reference source rises that put the ref pin's rising edge at theta0 + phase, one cycle apart."""
    c = pre["cross"]
    c = c[c > RING_SETTLED]
    n = np.arange(len(c))
    T, a = np.polyfit(n, c, 1)
    m = round(cycle / T)
    rises, k = [], round((t0 - a) / T)
    for ph in phases:
        t = a + k * T + ((pre["theta0"] + ph) % (2 * math.pi)) / (2 * math.pi) * T
        rises.append(t - pre["drv"] - EDGE / 2)
        k += m
    return rises


def _charges(run, raw, vec, t_ref, cycle, i_leak):
    """Charge into the filter in each cycle from t_r - 0.15 ns, plus the gm cell's DC leakage with its pulse
    off (i_leak, from the DC sweep at the filter's voltage) over the rest of a 4 ns reference cycle."""
    q = []
    for tr in t_ref:
        a = tr - 0.15e-9
        q.append(run.blumeas("avg", raw, vec, a, a + cycle)[0]["avg"] * cycle + i_leak * (T_REF - cycle))
    return np.array(q)


def _filter_inst(run, node, vinit, junction="fz", hold="0", ic=True):
    """The filter on node, hold low, with its capacitors started at vinit."""
    conn = {"vctl": node, "vss": "0", "vmid": "vmid", "hold": hold}
    extra = ports(run, "lpf")[4:]
    if len(extra) > 1:
        raise BenchError(f"lpf has ports {extra} beyond hold; one junction port is the most this bench knows")
    if extra:
        conn[extra[0]] = junction
    z = filter_values(run)[3]
    zn = conn[z] if z in conn else f"xf.{z}"
    name = "f" if ic else "h"
    zn = zn.replace("xf.", f"x{name}.")
    line = inst(run, name, "lpf", conn)
    return line + (f"\n.ic v({node})={vinit:.6f} v({zn})={vinit:.6f}\n" if ic else "\n")


def _code_bits(code, pw="pw"):
    return bits(code, [f"{pw}0", f"{pw}1", f"{pw}2"])


def detector_whole(run, band, vctl, pre):
    """Step 2: the reference code's charge against phase."""
    rises = _place(pre, DET_PHASES, DP_START, DET_CYCLE)
    tstop = _ts(rises[-1] + DET_CYCLE)
    body = REF_DRIVER + TAPLOAD + f"""
Vdd vdd 0 {{vdd}}
Vc vctl 0 {vctl:.6f}
{_ring_with_loads(run, band, 'vctl', with_bias=True)}
{bias_inst(run)}
{inst(run, 's', 'sampler', _samp_conn())}
{inst(run, 'p', 'pulser', _pulser_conn())}
{_code_bits(DET_CODE)}
{inst(run, 'g', 'gmcell', _gm_conn(run, 'gout', 'pul'))}
Vq gout vf 0
{_filter_inst(run, 'vf', vctl)}
{_r2_load(run)}
{ref_source(rises, DET_CYCLE / 2, tstop)}
Bd d1 0 V=v(p1)-v(n1)
{ring_ic()}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(d1) v(ref) v(pul) i(Vq)
"""
    raw = run.ngspice(run.deck("det_whole", body), tstop)
    cross = run.edges(raw, "d1", 0.0, "rise")
    tr = run.edges(raw, "ref", run.vdd / 2, "rise")
    tp = run.edges(raw, "pul", run.vdd / 2, "rise")
    if len(tr) != len(DET_PHASES) or len(tp) != len(tr):
        raise BenchError(f"whole detector: {len(tr)} reference edges and {len(tp)} pulses for "
                         f"{len(DET_PHASES)} cycles")
    th = _phases(cross, tr)
    q = _charges(run, raw, "i(vq)", tr, DET_CYCLE, pre["i_leak"])
    pul_start = float(np.mean(np.array(tp) - np.array(tr)))
    return th, q, pul_start


def detector_scale(run, pre):
    """Step 3: for each code, the charge at sp - sn = +DV and -DV; returns {code: (q_plus, q_minus)}."""
    cm = pre["cm"]
    rises = [0.6e-9 + k * SC_CYCLE for k in range(16)]
    tstop = _ts(rises[-1] + SC_CYCLE)
    # codes and inputs change in the middle of each cycle's low half
    sw = [r + 0.75 * SC_CYCLE for r in rises]
    pw_pwl = {i: [] for i in range(3)}
    dv_pwl = []
    for k in range(16):
        code, sgn = k // 2, (1 if k % 2 == 0 else -1)
        t = 0.0 if k == 0 else sw[k - 1]
        for i in range(3):
            lvl = "{vdd}" if (code >> i) & 1 else "0"
            pw_pwl[i] += [f"{t + (EDGE if k else 0):.15e} {lvl}", f"{sw[k]:.15e} {lvl}"]
        dv_pwl += [f"{t + (EDGE if k else 0):.15e} {sgn * SC_DV / 2:.6f}", f"{sw[k]:.15e} {sgn * SC_DV / 2:.6f}"]
    vf0 = pre["vctl"]
    body = REF_DRIVER + TAPLOAD + f"""
Vdd vdd 0 {{vdd}}
{bias_inst(run)}
{inst(run, 'p', 'pulser', _pulser_conn())}
""" + "".join(f"Vpw{i} pw{i} 0 PWL({' '.join(pw_pwl[i])})\n" for i in range(3)) + f"""
Vdv dv 0 PWL({' '.join(dv_pwl)})
Bsp sp 0 V={cm:.6f}+v(dv)
Bsn sn 0 V={cm:.6f}-v(dv)
{inst(run, 'g', 'gmcell', _gm_conn(run, 'gout', 'pul'))}
Vq gout vf 0
{_filter_inst(run, 'vf', vf0)}
{_r2_load(run)}
{ref_source(rises, SC_CYCLE / 2, tstop)}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(ref) v(pul) i(Vq)
"""
    raw = run.ngspice(run.deck("det_scale", body), tstop)
    tr = run.edges(raw, "ref", run.vdd / 2, "rise")
    tp = run.edges(raw, "pul", run.vdd / 2, "rise")
    if len(tr) != 16 or len(tp) != 16:
        raise BenchError(f"code-scale run: {len(tr)} reference edges and {len(tp)} pulses for 16 cycles")
    tf = run.edges(raw, "pul", run.vdd / 2, "fall")
    if len(tf) != 16:
        raise BenchError(f"code-scale run: {len(tf)} pulse ends for 16 cycles")
    width = [float(np.mean([tf[2 * c] - tp[2 * c], tf[2 * c + 1] - tp[2 * c + 1]])) for c in range(8)]
    q = _charges(run, raw, "i(vq)", tr, SC_CYCLE, pre["i_leak"])
    return {c: (q[2 * c], q[2 * c + 1]) for c in range(8)}, width


def _falling_zero(th, q):
    """Phase (0..2 pi) where q falls through zero, by interpolation between the bracketing points nearest
    each other; also the slope there."""
    o = np.argsort(th)
    t, y = th[o], q[o]
    best = None
    for i in range(len(t)):
        j = (i + 1) % len(t)
        if y[i] > 0 >= y[j]:
            ti, tj = t[i], t[j] + (2 * math.pi if j == 0 else 0.0)
            z = ti + (tj - ti) * y[i] / (y[i] - y[j])
            if best is None or tj - ti < best[1]:
                best = (z % (2 * math.pi), tj - ti, (y[j] - y[i]) / (tj - ti))
    if best is None:
        raise BenchError("whole detector: the charge has no falling zero against phase")
    return best


def detector_table(run, table, lo, hi, out, i_off):
    """detector.csv and the detector's rows of blocks.csv; i_off = (vctl, current) of the gm cell off."""
    band, vctl, f0 = choose_point(run, table, lo, hi)
    pre = detector_prerun(run, band, vctl, f0)
    pre["vctl"] = vctl
    pre["i_leak"] = float(np.interp(vctl, i_off[0], i_off[1]))
    sc, width = detector_scale(run, pre)
    g_ref = sc[DET_CODE][0] - sc[DET_CODE][1]
    o_ref = 0.5 * (sc[DET_CODE][0] + sc[DET_CODE][1])
    if g_ref <= 0:
        raise BenchError("code-scale run: the reference code's charge does not rise with sp - sn")
    # the gm cell's input offset moves the lock point off the held zero, within the held swing
    hv = [h[1] for h in pre["held"]]
    v_off = float(np.clip(-o_ref / (g_ref / (2 * SC_DV)), 0.9 * min(hv), 0.9 * max(hv)))
    est = _held_crossing(pre["held"], v_off)
    pre["theta0_held"] = pre["theta0"]
    if est is not None:
        pre["theta0"] = est
    th, q, pul_start = detector_whole(run, band, vctl, pre)
    z, _, _ = _falling_zero(th, q)
    ph = (th - z + math.pi) % (2 * math.pi) - math.pi
    o = np.argsort(ph)
    ph, q = ph[o], q[o]
    neg, pos = ph[ph < 0], ph[ph > 0]
    if len(neg) == 0 or len(pos) == 0:
        raise BenchError("whole detector: no phase on one side of the lock point")
    # K_d from the two points nearest the lock point on either side
    i_m, i_p = np.where(ph == neg.max())[0][0], np.where(ph == pos.min())[0][0]
    kd_ref = (q[i_p] - q[i_m]) / (ph[i_p] - ph[i_m])
    if kd_ref >= 0:
        raise BenchError("whole detector: the charge rises with phase at the lock point (sign)")
    rows, extra = [], {}
    for c in range(8):
        g = sc[c][0] - sc[c][1]
        s = g / g_ref
        off = 0.5 * (sc[c][0] + sc[c][1]) - s * o_ref
        if s <= 0:
            raise BenchError(f"code-scale run: code {c} has no gain")
        qc = q if c == DET_CODE else s * q + off
        rows += [(c, p, x) for p, x in zip(ph, qc)]
        extra[f"kd_c_per_rad_pw{c}"] = kd_ref * s
        extra[f"det_scale_pw{c}"] = s
        extra[f"det_offset_c_pw{c}"] = off
        extra[f"pul_width_s_pw{c}"] = width[c]
    # the unit delay: the pulse is (2 + pw) unit delays; least squares over the eight measured widths
    k = np.arange(8) + 2.0
    extra["t_inv_s"] = float(np.dot(width, k) / np.dot(k, k))
    with open(os.path.join(out, "detector.csv"), "w") as f:
        f.write("pw,phase_rad,charge_c\n")
        for c, p, x in rows:
            f.write(f"{c},{p:.6f},{x:.6e}\n")
    extra.update(det_band=band, det_vctl_v=vctl, det_f_hz=f0, det_ref_code=DET_CODE,
                 lock_phase_rad=z, lock_phase_est_rad=pre["theta0"], lock_phase_held_rad=pre["theta0_held"],
                 det_gm_offset_v=v_off, det_kd_bracket_rad=float(ph[i_p] - ph[i_m]),
                 det_leak_a=pre["i_leak"],
                 pul_start_s=pul_start, det_held_cm_v=pre["cm"], ref_driver_s=pre["drv"])
    return extra, pre


# -------------------------------------------------------------------------------------------- divider
# The ring at the detector's band and vctl with the divider on p2/n2 (its own input inverters are those
# taps' loads) at N nearest the ring's frequency; div_rst falls half a ring period after a rising crossing
# of p1 - n1. The ring's edges here are the instants it passes its lock phase (lock_phase_rad after the
# rising crossing of p1 - n1), where the detector's phase is zero, so that one ring phase serves the
# model's divider and detector alike: div_first_edges counts them from div_rst's fall (vdd/2) to the last
# one before div_out's first rise (vdd/2), div_first_extra_s is the time from that edge to the rise;
# div_delay_s is the same time for the next rise, which must come 2N edges later.
def divider_figures(run, band, vctl, pre, lock_phase):
    f0 = 1.0 / pre["T"]
    n = min(max(round(f0 / F_REF), 16), 20)
    c = pre["cross"]
    c = c[c > RING_SETTLED]
    T, a = np.polyfit(np.arange(len(c)), c, 1)
    k = math.ceil((RING_SETTLED - a) / T)
    t_rel = a + (k + 0.5) * T - EDGE / 2
    tstop = _ts(t_rel + (2 * n + 44) * T)   # the first rise comes within 40 edges (29 at tt)
    ring, needs_bias = ring_inst(run, "ring", "vctl", ["b0", "b1", "b2", "b3"], TAPS)
    if needs_bias:
        ring += "\n" + bias_inst(run)
    body = TAPLOAD + f"""
Vdd vdd 0 {{vdd}}
Vc vctl 0 {vctl:.6f}
{ring}
{bits(band, ['b0', 'b1', 'b2', 'b3'])}{bits(n - 16, ['ns0', 'ns1', 'ns2', 'ns3'])}
Xl_p1 vdd 0 p1 ly_p1 tapload
Xl_n1 vdd 0 n1 ly_n1 tapload
Xl_p3 vdd 0 p3 ly_p3 tapload
Xl_n3 vdd 0 n3 ly_n3 tapload
Xdiv vdd 0 p2 n2 ns0 ns1 ns2 ns3 div_rst div_out divider
Cdo div_out 0 1f
Vdrst div_rst 0 PWL(0 {{vdd}} {t_rel:.15e} {{vdd}} {t_rel + EDGE:.15e} 0)
Bd d1 0 V=v(p1)-v(n1)
{ring_ic()}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(d1) v(div_out) v(div_rst)
"""
    raw = run.ngspice(run.deck("divider", body, ["divider"]), tstop)
    c1 = np.array(run.edges(raw, "d1", 0.0, "rise"))
    # the model's ring edges: the instants the ring passes its lock phase
    cross = c1[:-1] + lock_phase / (2 * math.pi) * np.diff(c1)
    t_fall = run.edges(raw, "div_rst", run.vdd / 2, "fall")
    rises = run.edges(raw, "div_out", run.vdd / 2, "rise")
    if len(t_fall) != 1 or len(rises) < 2:
        raise BenchError(f"divider run: {len(rises)} div_out rises, {len(t_fall)} div_rst falls")
    t0 = t_fall[0]

    def last_edge(t):
        k = np.searchsorted(cross, t) - 1
        return k, cross[k]

    k1, e1 = last_edge(rises[0])
    k2, e2 = last_edge(rises[1])
    if k2 - k1 != 2 * n:
        raise BenchError(f"divider run: {k2 - k1} ring edges between div_out rises at N = {n}, not {2 * n}")
    first = int(np.sum((cross > t0) & (cross <= e1)))
    return dict(div_n=n, div_first_edges=first, div_first_extra_s=rises[0] - e1, div_delay_s=rises[1] - e2,
                div_release_phase_rad=2 * math.pi * ((t0 - last_edge(t0)[1]) / T))


# ---------------------------------------------------------------------- dead zones and reference / 2
# Two chains pfd - dzd - cp on the corner's bias, one narrow and one wide, each into a source at mid-window.
# Each chain gets four comparisons 1.2 ns apart: r leading d by two leads (upg), then d leading r by the same
# (dng). The charge of each comparison over the pump's current at mid-window (pump.csv) is the time the
# pump ran: dz_*_q_s is the lead less that time, averaged over the two leads and both signs (a lead e
# beyond the window runs the pump for e - dz_*_q_s). dz_*_s is the window itself, the shortest lead that
# passes (dz_thresholds). The
# reference divide-by-2 (on ref behind the two tapload inverters, loaded by a pfd input) gives r2_delay_s.
DZ_LEADS = {"narrow": (60e-12, 120e-12), "wide": (500e-12, 700e-12)}
DZ_SLOT = 1.2e-9


def deadzones(run, vmid_win, i_up_mid, i_dn_mid):
    z = _cp_extra(run)
    lines, t_c = [], [1.0e-9 + k * DZ_SLOT for k in range(4)]
    for mode, (l1, l2) in DZ_LEADS.items():
        r_pts, d_pts = ["0 0"], ["0 0"]
        for k, (sgn, e) in enumerate([(1, l1), (1, l2), (-1, l1), (-1, l2)]):
            tr = t_c[k] + (0.0 if sgn > 0 else e)
            td = t_c[k] + (e if sgn > 0 else 0.0)
            for pts, t in ((r_pts, tr), (d_pts, td)):
                pts += [f"{t:.15e} 0", f"{t + EDGE:.15e} {{vdd}}", f"{t_c[k] + 0.8e-9:.15e} {{vdd}}",
                        f"{t_c[k] + 0.8e-9 + EDGE:.15e} 0"]
        m = mode[0]
        cpc = {"vdd": "vdd", "vss": "0", "upg": f"upg{m}", "dng": f"dng{m}", "ib": "ib_cp", "vctl": f"w{m}"}
        if z:
            cpc[z] = f"wz{m}"
        lines += [f"Vr{m} r{m} 0 PWL({' '.join(r_pts)})", f"Vd{m} d{m} 0 PWL({' '.join(d_pts)})",
                  inst(run, f"pfd{m}", "pfd", {"vdd": "vdd", "vss": "0", "r": f"r{m}", "d": f"d{m}",
                                               "rst": "prst", "up": f"up{m}", "dn": f"dn{m}"}),
                  inst(run, f"dzd{m}", "dzd", {"vdd": "vdd", "vss": "0", "up": f"up{m}", "dn": f"dn{m}",
                                               "narrow": "vdd" if mode == "narrow" else "0", "clr": "0",
                                               "upg": f"upg{m}", "dng": f"dng{m}", "aup": f"aup{m}",
                                               "adn": f"adn{m}"}),
                  inst(run, f"cp{m}", "cp", cpc),
                  f"Vw{m} w{m} 0 {vmid_win:.6f}"] + ([f"Vwz{m} wz{m} 0 {vmid_win:.6f}"] if z else [])
    rises = [0.5e-9 + k * 1e-9 for k in range(6)]
    tstop = _ts(t_c[-1] + DZ_SLOT)
    body = REF_DRIVER + TAPLOAD + f"""
Vdd vdd 0 {{vdd}}
{bias_inst(run)}
Vprst prst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
""" + "\n".join(lines) + f"""
{_r2_load(run)}
{inst(run, 'pl', 'pfd', {'vdd': 'vdd', 'vss': '0', 'r': 'r2', 'd': '0', 'rst': 'vdd', 'up': 'lu', 'dn': 'ld'})}
{ref_source(rises, 0.5e-9, tstop)}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(ref) v(r2) i(Vwn) i(Vww)
"""
    raw = run.ngspice(run.deck("deadzone", body), tstop)
    out = {}
    for mode, (l1, l2) in DZ_LEADS.items():
        vec = f"i(vw{mode[0]})"
        dz = {}
        for k, (sgn, e) in enumerate([(1, l1), (1, l2), (-1, l1), (-1, l2)]):
            a, b = t_c[k] - 0.1e-9, t_c[k] + 0.9e-9
            q = run.blumeas("avg", raw, vec, a, b)[0]["avg"] * (b - a)
            leak = run.blumeas("avg", raw, vec, t_c[k] + 0.9e-9, t_c[k] + 1.1e-9)[0]["avg"]
            q -= leak * (b - a)
            # the sink pulls current out of the source's node: its charge is negative
            t_on = q / i_up_mid if sgn > 0 else -q / i_dn_mid
            dz[(sgn, e)] = e - t_on
        up = 0.5 * (dz[(1, l1)] + dz[(1, l2)])
        dn = 0.5 * (dz[(-1, l1)] + dz[(-1, l2)])
        out[f"dz_{mode}_q_s"] = 0.5 * (up + dn)
        out[f"dz_{mode}_q_up_s"] = up
        out[f"dz_{mode}_q_dn_s"] = dn
        out[f"dz_{mode}_q_spread_s"] = max(dz.values()) - min(dz.values())
    th = dz_thresholds(run, out["dz_wide_q_s"])
    out.update(th)
    out["dz_narrow_s"], out["dz_wide_s"] = th["dz_narrow_pass_s"], th["dz_wide_pass_s"]
    ref_r = np.array(run.edges(raw, "ref", run.vdd / 2, "rise"))
    r2_r = run.edges(raw, "r2", run.vdd / 2, "rise", 0.6e-9, tstop)
    if len(r2_r) < 2:
        raise BenchError("reference divide-by-2: fewer than two rises")
    d = [t - ref_r[ref_r < t].max() for t in r2_r]
    out["r2_delay_s"] = float(np.mean(d))
    return out


# The leads that first pass: a ladder of r-leading comparisons 0.8 ns apart on the two chains (the pumps'
# switches as loads), narrow in 4 ps steps, wide in 15 ps steps from 100 to 445 ps (architecture section 2:
# T_vco/2 + 50 ps to 1.5 T_vco at 4-5 GHz). dz_*_pass_s is the shortest lead whose upg reaches vdd/2: the
# window lies within one step below it. The wide ladder does not follow the charge window: with the 80/420 uA
# pump a long pulse delivers less than I x t, so the charge window reads longer than the passing one.
def dz_thresholds(run, wide_q):
    n_l = [4e-12 * k for k in range(1, 9)]
    w_l = [100e-12 + 15e-12 * k for k in range(24)]
    slot, t0 = 0.8e-9, 0.8e-9
    lines = []
    for m, leads in (("n", n_l), ("w", w_l)):
        r_pts, d_pts = ["0 0"], ["0 0"]
        for k, e in enumerate(leads):
            tc = t0 + k * slot
            for pts, t in ((r_pts, tc), (d_pts, tc + e)):
                pts += [f"{t:.15e} 0", f"{t + EDGE:.15e} {{vdd}}", f"{tc + 0.45e-9:.15e} {{vdd}}",
                        f"{tc + 0.45e-9 + EDGE:.15e} 0"]
        cpc = {"vdd": "vdd", "vss": "0", "upg": f"upg{m}", "dng": f"dng{m}", "ib": "ibx", "vctl": f"w{m}"}
        z = _cp_extra(run)
        if z:
            cpc[z] = f"w{m}"
        lines += [f"Vr{m} r{m} 0 PWL({' '.join(r_pts)})", f"Vd{m} d{m} 0 PWL({' '.join(d_pts)})",
                  inst(run, f"pfd{m}", "pfd", {"vdd": "vdd", "vss": "0", "r": f"r{m}", "d": f"d{m}",
                                               "rst": "prst", "up": f"up{m}", "dn": f"dn{m}"}),
                  inst(run, f"dzd{m}", "dzd", {"vdd": "vdd", "vss": "0", "up": f"up{m}", "dn": f"dn{m}",
                                               "narrow": "vdd" if m == "n" else "0", "clr": "0",
                                               "upg": f"upg{m}", "dng": f"dng{m}", "aup": f"aup{m}",
                                               "adn": f"adn{m}"}),
                  inst(run, f"cp{m}", "cp", cpc), f"Vw{m} w{m} 0 {{vdd/2}}"]
    tstop = _ts(t0 + len(w_l) * slot)
    body = f"""
Vdd vdd 0 {{vdd}}
Iib vdd ibx 10u
Nib ibx ibx 0 0 nmos_lvt l=20n nfin=2
Vprst prst 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.52n 0)
""" + "\n".join(lines) + f"""
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(upgn) v(upgw)
"""
    raw = run.ngspice(run.deck("dz_ladder", body), tstop)
    out = {}
    for m, leads, name in (("n", n_l, "narrow"), ("w", w_l, "wide")):
        passed = []
        for k, e in enumerate(leads):
            tc = t0 + k * slot
            passed.append(len(run.edges(raw, f"upg{m}", run.vdd / 2, "rise", tc, tc + slot)) > 0)
        if passed[0] or not passed[-1]:
            raise BenchError(f"dead zone {name}: the ladder {leads[0] * 1e12:.0f}..{leads[-1] * 1e12:.0f} ps "
                             f"does not bracket the window ({passed})")
        out[f"dz_{name}_pass_s"] = leads[passed.index(True)]
    return out


# ------------------------------------------------------------------------------------------ all tables
def write_blocks(out, rows):
    with open(os.path.join(out, "blocks.csv"), "w") as f:
        f.write("name,value\n")
        for k, v in rows.items():
            if isinstance(v, str):
                f.write(f"{k},{v}\n")
            elif isinstance(v, (int, np.integer)):
                f.write(f"{k},{int(v)}\n")
            else:
                f.write(f"{k},{float(v):.6e}\n")


def all_tables(run, out, log=None):
    """Every table of the corner into folder out; returns the part times in seconds."""
    import resource
    import time
    import window as win
    os.makedirs(out, exist_ok=True)

    def cpu():
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    times, t, c = {}, time.time(), cpu()

    def lap(name):
        nonlocal t, c
        now, cnow = time.time(), cpu()
        times[name] = (now - t, cnow - c)
        t, c = now, cnow
        if log:
            log(f"{name}: {times[name][0]:.0f} s, ngspice cpu {times[name][1]:.0f} s")

    v, cur, vmid, pump, hold_ohm, i_off = pump_table(run, out)
    lo, hi = win.window_from(v, cur)
    lo, hi = float(lo), float(hi)
    if not (0.0 <= lo < hi <= run.vdd):
        raise BenchError(f"control window {lo:.3f}..{hi:.3f} V is not inside 0..vdd")
    mid = 0.5 * (lo + hi)
    i_up_mid = float(np.interp(mid, pump[0], pump[1]))
    i_dn_mid = float(np.interp(mid, pump[0], pump[2]))
    lap("pump_window")
    rtab, step_ppm = ring_table(run, lo, hi, out)
    lap("ring")
    det, pre = detector_table(run, rtab, lo, hi, out, i_off)
    lap("detector")
    div = divider_figures(run, det["det_band"], det["det_vctl_v"], pre, det["lock_phase_rad"])
    lap("divider")
    dz = deadzones(run, mid, i_up_mid, i_dn_mid)
    lap("deadzone")
    rz, cz, cp, _ = filter_values(run)
    rows = {"corner": run.corner, "vdd_v": run.vdd, "temp_c": run.temp, "f_ref_hz": F_REF,
            "rz_ohm": rz, "cz_f": cz, "cp_f": cp, "vmid_v": vmid, "vctl_lo_v": lo, "vctl_hi_v": hi,
            "dz_narrow_s": dz["dz_narrow_s"], "dz_wide_s": dz["dz_wide_s"],
            "div_delay_s": div["div_delay_s"], "div_first_edges": div["div_first_edges"],
            "div_first_extra_s": div["div_first_extra_s"], "r2_delay_s": dz["r2_delay_s"],
            "pul_start_s": det["pul_start_s"], "t_inv_s": det["t_inv_s"], "hold_ohm": hold_ohm,
            "i_up_mid_a": i_up_mid, "i_dn_mid_a": i_dn_mid}
    rows["ring_step_ppm"] = step_ppm
    for d in (div, dz, det):
        for k, val in d.items():
            rows.setdefault(k, val)
    write_blocks(out, rows)
    return times, rows
