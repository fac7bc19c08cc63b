"""Block tables of one corner for the loop model (architecture section 7): ring.csv, detector.csv, pump.csv,
pumpq.csv and pumpidle.csv (benches/cp_lead.py) and blocks.csv, in the format fixed for the model (one folder
a corner, CSV with a header line).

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
# mixed decks: doc/failures.md, doc/stepcheck.md. rshunt (1 TOhm from every node, under 1 pA) gives the
# pulser's dynamic nodes a path at the operating point: without it the code-scale deck's operating point
# failed at tt for a 0.3 mV change of its input common mode.
OPTIONS = "method=trap chgtol=1e-17 rshunt=1e12"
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
Bq2 q2 0 V=v(p2)-v(n2)
Bq3 q3 0 V=v(p3)-v(n3)
.options method=trap
.tran 1p {t:.6e} 0 {maxstep:.4e}
.save v(pd) v(q2) v(q3)
"""
    tag = "" if maxstep == MAXSTEP_RING else f"_{maxstep * 1e12:.1f}ps"
    return run.deck(f"ring_b{band:02d}{tag}", body), holds, _ts(t)


def _ring_freqs(run, raw, holds):
    """Frequency at each hold (0 for fewer than two rising edges of p1 - n1) and whether a hold had fewer
    than three. With three, the period is fitted to the rising and falling zero crossings of all three tap
    pairs, an offset for each: a crossing's error depends on where it falls on the step grid, and this
    cut the scatter at 7-8 ps from +-300 ppm to under 100 ppm (ff, bands 5 and 6, against 2 ps)."""
    pts, short = [], False
    for v, m0, m1 in holds:
        e = run.edges(raw, "pd", 0.0, "rise", m0, m1)
        if len(e) >= 3:
            series = [np.array(run.edges(raw, x, 0.0, sense, m0, m1)) for x in ("pd", "q2", "q3")
                      for sense in ("rise", "fall")]
            series = [x for x in series if len(x) >= 2]
            a = np.zeros((sum(len(x) for x in series), 1 + len(series)))
            y = np.concatenate(series)
            r = 0
            for j, x in enumerate(series):
                a[r:r + len(x), 0] = np.arange(len(x))
                a[r:r + len(x), 1 + j] = 1.0
                r += len(x)
            f = 1.0 / float(np.linalg.lstsq(a, y, rcond=None)[0][0])
        elif len(e) == 2:
            f, short = 1.0 / (e[1] - e[0]), True
        else:
            f, short = 0.0, True
        pts.append((v, f))
    return pts, short


# Steps: the fastest band at MAXSTEP_RING; every other band at the longest step up to R_STEP_MAX that keeps
# R_POINTS points a cycle at the top of the band above (trapezoidal integration fails to converge below
# about 13 points a cycle: band 15 at ff aborted at 8 ps).
R_STEP_MAX = 8e-12
R_POINTS = 20


def _ring_step(f_top):
    """The band's maximum step: R_POINTS a cycle at f_top, on a 0.1 ps grid, at most R_STEP_MAX."""
    if f_top is None:
        return MAXSTEP_RING
    return min(R_STEP_MAX, max(MAXSTEP_RING, math.floor(1e13 / (R_POINTS * f_top)) * 1e-13))


def _ring_bands(run, lo, hi):
    """Every band: {band: [(vctl, f), ...]}, the levels, each band's hold and step. Bands run from the
    fastest down, each hold sized from the band above (R_PERIODS of its slowest point), each step from its
    fastest (_ring_step); a band with a point short of three edges runs again with holds sized from its own
    slowest point. A point with fewer than two rising edges over such a hold is a stopped ring (0)."""
    order = ring_levels(lo, hi, run.vdd)
    _, with_bias = ring_inst(run, "r", "vctl", ["b0", "b1", "b2", "b3"], TAPS)
    table, f_slow, f_top, hold_of, step_of = {}, None, None, {}, {}
    for band in range(BANDS - 1, -1, -1):
        hold = R_HOLD if f_slow is None else max(R_HOLD, R_SETTLE + R_PERIODS / (0.9 * f_slow))
        step = _ring_step(f_top)
        for attempt in range(2):
            deck, holds, tstop = _ring_deck(run, band, order, with_bias, hold, maxstep=step)
            raw = run.ngspice(deck, tstop)
            pts, short = _ring_freqs(run, raw, holds)
            running = [f for _, f in pts if f > 0]
            if not short or not running:
                break
            hold = R_SETTLE + R_PERIODS / (0.9 * min(running))
        if pts[0][1] <= 0:
            raise BenchError(f"ring band {band}: no oscillation at mid-window")
        table[band] = sorted(pts)
        hold_of[band], step_of[band] = hold, step
        f_slow = min(f for _, f in pts if f > 0)
        f_top = max(f for _, f in pts)
    return table, order, hold_of, step_of, with_bias


def ring_table(run, lo, hi, out):
    """ring.csv: band, vctl_v, freq_hz, every band at its own step, brought to the 2 ps decks' frequency
    (ring_step_correction); returns the table and blocks.csv rows: the correction at the detector's band,
    mid-window (ppm), and the end bands' scale of it."""
    table, order, hold_of, step_of, with_bias = _ring_bands(run, lo, hi)
    band = choose_point(run, table, lo, hi)[0]
    table, step_ppm, anchors = ring_step_correction(run, table, order, hold_of, step_of, with_bias, band)
    with open(os.path.join(out, "ring.csv"), "w") as f:
        f.write("band,vctl_v,freq_hz\n")
        for b in range(BANDS):
            for v, fr in table[b]:
                f.write(f"{b},{v:.6f},{fr:.6e}\n")
    rows = {"ring_step_ppm": step_ppm}
    rows.update({f"ring_step_scale_b{b}": x for b, x in anchors.items() if b != band})
    return table, rows


# The whole-loop decks run at 2 ps, where the ring runs faster than at the table's steps h (the trapezoidal
# method's phase error grows as (f h)^2: 0.04-0.13 % at 4 ps, 0.1-0.5 % at 8 ps at tt). One band, the
# detector's, runs again at 2 ps; at each level the ratio gives c in f_2ps = f_h (1 + c f_h^2) at that
# band's step, and a band at step h takes c (h^2 - (2 ps)^2) / (h_c^2 - (2 ps)^2), the same error law
# (tt, bands 0, 9, 15 at 4, 6 and 8 ps: the law gives the measured c at 8 ps from 4 ps within 6 %).
# c also drifts with the band, 14 % from band 9 to band 0 at tt: bands 0 and 15 run their first hold
# (mid-window) at 2 ps as well, and each band's c is scaled by the ratio found there, interpolated
# linearly in band between the three.
R_STEP_REF = 2e-12


def ring_step_correction(run, table, order, hold_of, step_of, with_bias, band):
    deck, holds, tstop = _ring_deck(run, band, order, with_bias, hold_of[band], maxstep=R_STEP_REF)
    pts, _ = _ring_freqs(run, run.ngspice(deck, tstop), holds)
    f2 = dict(pts)
    c = {}
    for v, fh in table[band]:
        if fh > 0:
            if not f2.get(v, 0) > 0:
                raise BenchError(f"ring band {band} at 2 ps: no oscillation at vctl {v:.3f} V")
            c[v] = (f2[v] / fh - 1.0) / fh ** 2
    if order[0] not in c:
        raise BenchError(f"ring band {band}: no oscillation at mid-window")
    # a level where the detector's band stopped takes the nearest level's c
    cv = {v: c[v] if v in c else c[min(c, key=lambda u: abs(u - v))] for v, _ in table[band]}

    def law(b):
        return (step_of[b] ** 2 - R_STEP_REF ** 2) / (step_of[band] ** 2 - R_STEP_REF ** 2)
    # the band's drift of c, from the mid-window hold of the end bands at 2 ps
    anchors = {band: 1.0}
    for b in (0, BANDS - 1):
        if b in anchors:
            continue
        deck, holds, tstop = _ring_deck(run, b, order[:1], with_bias, hold_of[b], maxstep=R_STEP_REF)
        (v, fa), = _ring_freqs(run, run.ngspice(deck, tstop), holds)[0]
        fh = dict(table[b])[v]
        if not (fa > 0 and fh > 0):
            raise BenchError(f"ring band {b}: no oscillation at mid-window at 2 ps")
        anchors[b] = (fa / fh - 1.0) / fh ** 2 / (c[v] * law(b))
    ab = sorted(anchors)
    scale = {b: float(np.interp(b, ab, [anchors[x] for x in ab])) for b in table}
    new = {b: [(v, f * (1.0 + cv[v] * law(b) * scale[b] * f * f)) for v, f in pts_b] for b, pts_b in table.items()}
    return new, 1e6 * c[order[0]] * dict(table[band])[order[0]] ** 2, anchors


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
# What is measured (review H12): the detector's charge per reference cycle against the ring's phase, for
# every pulse code, at the band the loop runs and at the vctl where that band reaches N f_ref, then again
# at a second vctl of the same band (detector2.csv).
#  0. The loop's band and code (loop_point): the model's own search (`blumodel --search N`, N from
#     N_OF_CORNER) on this corner's ring table, filter, vmid and divider timing. The divider's timing comes
#     from the divider deck, on the pre-run's taps p2, n2 replayed, at the band the ring table gives for
#     N f_ref nearest the window's middle; where the search keeps another band, the pre-run and the divider
#     run again there, so the divider always sits at the detector's band.
#  1. A pre-run at each vctl (ring, sampler, gm cell with its pulse held off, rdiv2's clock input on ref)
#     walks the hold edge once through 2 pi in DP_WALK short cycles (DP_WALK2 at the second vctl): the
#     held sp - sn against phase, its falling zero and common mode, the reference driver's delay, and the
#     taps p1, n1 (p2, n2 for the divider) that the replay fits (benches/det_curve.py, a Fourier series at
#     the ring's frequency).
#  2. benches/det_curve.sp with the taps replayed (live = 0): REF_CODE at ZERO_PHASES about the held zero
#     gives the charge's falling zero; then every code at DET_PHASES (DET2_PHASES at the second vctl)
#     about it, one 0.8 ns cycle a point, the code changed between cycles. Each code's curve is its own
#     measurement; each table's phase 0 is REF_CODE's falling zero at that vctl.
#  3. The check: the same deck with the ring running (live = 1) at REF_CODE and CHECK_PHASES,
#     against the replayed curve, each from its own zero (check_compare): within CHECK_TOL of the curve's
#     charge at +-CHECK_SCALE and zeros within CHECK_SHIFT, or the step fails. lock_phase_rad is the running
#     ring's zero.
# The cycles are shorter than the reference's 4 ns: each cycle's charge adds the gm cell's DC leakage with
# its pulse off (from the DC sweep) over the missing time, so the table holds one 4 ns reference cycle.
DET_F = 4.5e9                  # middle of 4.0-5.0 GHz (N = 18): the ring's 2 ps correction band
DP_WALK = 12                   # pre-run cycles: 0.52 rad apart (24 gave the same zero within 0.006 rad)
DP_CYCLE = 0.8e-9
RING_SETTLED = 2.0e-9          # the reworked ring runs fast for up to 1.6 ns after t = 0
DP_START = RING_SETTLED + 0.2e-9
# The charge bends over between 0.15 and 0.6 rad, where a 10 ps step lands (0.25-0.31 rad at 4-5 GHz):
# points there, or the model interpolates a chord 13 % under the curve (tt, 0.27 rad). It peaks near
# 1.5 rad and crosses zero again at pi. Every code on the same grid, phases about REF_CODE's zero: with the
# loop's code on a denser grid than the others the tables hung on the trim that chose it (at ff code 3's
# K_d read 10 % lower on the sparser grid, bw 24.7 against 27.1 MHz at N = 20, and the trim made from one
# set chose the other's code). Beyond +-0.4 rad only relock and lock reach: without the points at +-0.6 no
# model figure moved at any corner, where without pi relock went from 170 to 210 ns (tt, N = 17); +-0.4
# keeps the chord from 0.27 to 0.31 rad (doc/cost.md, third round). The points at +-0.02 give the slope at
# the zero itself, where the chord over +-0.05 reads low. The second curve keeps +-0.5: its
# grid lies 0.03-0.21 rad off its own zero (DP_WALK2's coarse held zero), so they carry -0.31..-0.25 rad.
DET_PHASES = [-math.pi, -1.5, -0.4, -0.27, -0.15, -0.05, -0.02, 0.02, 0.05, 0.15, 0.27, 0.4, 1.5]
DET2_PHASES = [-1.5, -0.5, -0.3, -0.12, -0.04, 0.04, 0.12, 0.3, 0.5, 1.5]
REF_CODE = 3                   # the code whose zero is each table's phase 0, and the running-ring check's
KD_BRACKET = 0.02              # K_d from a pair of points closer than this is noise (0.0004 rad gave 10x at ss)
DP_WALK2 = 4                   # pre-run cycles at the second vctl: its taps for the replay only
# REF_CODE about the held zero. The charge's zero lay 0.050-0.058 rad after the held one at every corner
# (tests/cases/tables), between the points at 0.04 and 0.12; points at +-0.3 never made the bracket.
ZERO_PHASES = [-0.12, -0.04, 0.04, 0.12]
CHECK_PHASES = [-0.38, -0.15, -0.05, 0.05, 0.15, 0.38]  # ring running, REF_CODE; inside DET_PHASES' +-0.4
CHECK_SCALE = 0.38             # the check's errors are shares of the replayed curve's charge here, rad
CHECK_TOL = 0.05
# The running ring's zero sat 0.012-0.014 rad after the replay's (tt, ss): the hold edge's kick on the taps
# is not in the replayed waveform. A phase shift leaves the tables (each from its own zero) unchanged; the
# lock point takes it, and the check compares the curves from their own zeros.
CHECK_SHIFT = 0.05
# The curves take each point in one 0.8 ns cycle, the code changed between cycles; the loop samples once a
# 4 ns reference cycle with its phase moving slowly near lock. The held check measures the loop's code at
# HELD_PHASES about the zero in whole reference cycles, each phase held for HELD_CYCLES of them, and fails
# when the last cycles' chord slope over +-0.02 rad leaves the curve's own by more than HELD_TOL.
HELD_PHASES = [-0.05, -0.02, 0.02, 0.05]
HELD_CYCLES = 2
HELD_TOL = 0.05
# The replayed decks keep the ring decks' 2 ps step: at 5 ps one curve's chord slope over +-0.04 rad came
# 10 % steeper than at 2 ps (tt, band 11), though no ring runs.
REPLAY_STEP = 2e-12
FIT_TOL = 0.01                 # the replay's fit residual (rms) against the taps' swing
# The charge also depends on vctl (the ring's current sets the sampled swing, vctl the gm cell's output):
# at tt a curve at 0.28 V gave a 10 ps step 22 % less charge than the loop draws at 0.38 V (N = 20). So the
# curves are measured again on the same band DET_V2 of the window towards its far side (detector2.csv),
# and the model interpolates between the two in vctl.
DET_V2 = 0.35
DET_V2_MIN = 0.02               # two N's vctl in one band closer than this: the second curve at DET_V2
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
    """The reference divide-by-2 (rdiv2) on ref, toggling as in the IP after a reset at the start."""
    return (inst(run, "r2", "rdiv2", {"vdd": "vdd", "vss": "0", "ck": "ref", "rst": "r2rst", "q": "r2"}) +
            "\nVr2rst r2rst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)\n")


# The detector's decks carry rdiv2 only as ref's load: its clock input stage (one inverter) is all of it that
# ref sees. R2_CK_STAGES inverters of its clock chain from ck, with their wire capacitances, stand for it, read
# from the run's netlist: the third inverter's output reaches ref through two Miller couplings in series.
# The 37 latch and output devices left out toggled in every cycle (43 devices of 183 in a replayed cycle).
R2_CK_STAGES = 3


def r2_ck_subckt(run, name="rdiv2_ck"):
    """.subckt name vdd vss ck: rdiv2's first R2_CK_STAGES inverters from its clock input, as the netlist
    gives them. Every device gated by a stage's input must be an inverter half (source on a rail)."""
    lines = _subckt_lines(run, "rdiv2")
    pl = ports(run, "rdiv2")
    vdd, vss, ck = pl[0], pl[1], pl[2]
    body = [l for l in lines[1:-1] if l.split() and l.split()[0][0] not in "*$;."]
    keep, node = [], ck
    for _ in range(R2_CK_STAGES):
        stage = [l for l in body if l.split()[0][0].lower() == "n" and l.split()[2].lower() == node]
        outs = {l.split()[1].lower() for l in stage}
        if len(stage) != 2 or len(outs) != 1 or {l.split()[3].lower() for l in stage} != {vdd, vss}:
            raise BenchError(f"rdiv2: the devices gated by {node} are no inverter ({len(stage)} devices)")
        node = outs.pop()
        keep += stage + [l for l in body if l.split()[0][0].lower() == "c" and node in
                         (l.split()[1].lower(), l.split()[2].lower())]
    return (f"* rdiv2's clock input chain, {R2_CK_STAGES} inverters (characterise.r2_ck_subckt)\n"
            f".subckt {name} {vdd} {vss} {ck}\n" + "\n".join(keep) + f"\n.ends {name}\n")


def _r2_ck_load(run):
    """rdiv2's clock input chain on ref (r2_ck_subckt), where a deck needs only ref's load."""
    return r2_ck_subckt(run) + "Xr2 vdd 0 ref rdiv2_ck\n"


# In reset every signal node of rdiv2 is driven, but the stack node k3 of its slave nand has both devices
# off; at ss the r2 deck's operating point failed (gmin and source stepping) without a hold. The signal
# nodes' reset values (the same in both phases of ck), held only while the operating point is solved; k3
# itself is not held: held at 0 it drew sf low through the nand and the latch settled in a wrong state.
R2_IC = ".ic v(xr2.mb)={vdd} v(xr2.s)={vdd} v(xr2.sf)={vdd} v(xr2.sb)=0 v(r2)=0\n"
# The pulser's delay-trim nodes k0-k2 float when their code bit is off; at ss the whole detector's operating
# point failed for vctl 0.350-0.351 V without them. Its state with ref low, held while the operating point
# is solved.
PUL_IC = (".ic v(xp.q1)={vdd} v(xp.q2)=0 v(xp.q3)={vdd} v(xp.q4)=0 v(xp.q5)={vdd} v(xp.refd)=0 "
          "v(xp.c)={vdd} v(xp.h)=0 v(xp.s)=0 v(xp.x)=0 v(xp.eb)={vdd} v(xp.k0)=0 v(xp.k1)=0 v(xp.k2)=0 "
          "v(xp.pb)={vdd} v(xp.g1)=0 v(pul)=0\n")


def _ring_with_loads(run, band, vctl, load_p1n1=False, load_p2n2=True, with_bias=False):
    """The ring at band, its taps loaded by the rule; the bias block too where the ring takes a line from
    it and the deck has none."""
    line, needs_bias = ring_inst(run, "ring", vctl, ["b0", "b1", "b2", "b3"], TAPS)
    if needs_bias and not with_bias:
        line += "\n" + bias_inst(run)
    taps = (["p1", "n1"] if load_p1n1 else []) + (["p2", "n2"] if load_p2n2 else []) + ["p3", "n3"]
    return (line + "\n" + bits(band, ["b0", "b1", "b2", "b3"]) +
            "".join(f"Xl_{n} vdd 0 {n} ly_{n} tapload\n" for n in taps))


def detector_prerun(run, band, vctl, f0, tag="det_pre", walk=DP_WALK):
    """Step 1; returns dict(cross, theta0_est, cm, drv) where drv is the reference driver's delay."""
    T = 1.0 / f0
    m = round(DP_CYCLE / T)
    rises = [DP_START + k * (m * T + T / walk) for k in range(walk)]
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
{_r2_ck_load(run)}{ref_source(rises, DP_CYCLE / 2, tstop)}
Bd d1 0 V=v(p1)-v(n1)
Bs ds 0 V=v(sp)-v(sn)
Bc cs 0 V=0.5*(v(sp)+v(sn))
{ring_ic()}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(d1) v(ds) v(cs) v(ref) v(rs) v(p1) v(n1) v(p2) v(n2)
"""
    raw = run.ngspice(run.deck(tag, body), tstop)
    cross = run.edges(raw, "d1", 0.0, "rise")
    tr = run.edges(raw, "ref", run.vdd / 2, "rise")
    ts = run.edges(raw, "rs", run.vdd / 2, "rise")
    if len(tr) != walk or len(ts) != walk or len(cross) < 20:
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
                held=list(zip(th_s, h_s)), raw=raw)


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


ZERO_BRACKET = 1.0             # the widest pair of points a falling zero may lie between, rad


def falling_zero(th, q):
    """(phase, bracket, slope): where q falls through zero against phase th (0..2 pi, periodic), by linear
    interpolation between the bracketing points nearest each other, and the slope of that segment. A
    bracket wider than ZERO_BRACKET (points that do not reach the zero, joined across the wrap) fails."""
    th, q = np.asarray(th, float), np.asarray(q, float)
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
    if best is None or best[1] > ZERO_BRACKET:
        raise BenchError("detector: the charge has no falling zero against phase between points "
                         f"{ZERO_BRACKET} rad apart")
    return best


def wrap(x):
    """A phase in -pi..pi."""
    return (np.asarray(x, float) + math.pi) % (2 * math.pi) - math.pi


def band_vctl(table, band, target, vdd):
    """vctl where band's ring-table curve reaches target, by interpolation on its rising part; the band
    must reach it inside 0..vdd."""
    pts = sorted(table[band])
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    run_ = f > 0
    v, f = v[run_], f[run_]
    if len(f) < 2 or not np.all(np.diff(f) > 0):
        raise BenchError(f"ring band {band}: the frequency does not rise with vctl where the ring runs")
    if not f[0] <= target <= f[-1]:
        raise BenchError(f"ring band {band} runs {f[0] / 1e9:.4f}..{f[-1] / 1e9:.4f} GHz over "
                         f"{v[0]:.3f}..{v[-1]:.3f} V: it does not reach {target / 1e9:.4f} GHz")
    vv = float(np.interp(target, f, v))
    if not 0.0 <= vv <= vdd:
        raise BenchError(f"ring band {band}: N f_ref at vctl {vv:.3f} V, outside 0..vdd")
    return vv


def loop_point(run, table, lo, hi, search_rows, log=None):
    """The band and code the loop runs at this corner's N (loop.N_OF_CORNER): the model's own search
    (`blumodel --search N`) on the ring table and search_rows (vmid, filter, hold switch, f_ref), with the
    divider's timing from the divider deck at the band the table gives for N f_ref nearest the window's
    middle (run again at the search's band when that differs). Returns (n, band, pw, vctl, pre, divider
    measurement) with pre the pre-run at that band and vctl."""
    import loop
    n = loop.N_OF_CORNER[run.corner]
    target = n * F_REF
    band0, v0, _ = choose_point(run, table, lo, hi, target=target)
    v0 = band_vctl(table, band0, target, run.vdd)
    pre = detector_prerun(run, band0, v0, target)
    dm = divider_measure_replay(run, band0, v0, pre)
    div = divider_from(dm, pre, pre["theta0"])
    stables = run.path("det_search_tables")
    os.makedirs(stables, exist_ok=True)
    with open(os.path.join(stables, "ring.csv"), "w") as f:
        f.write("band,vctl_v,freq_hz\n")
        for b in range(BANDS):
            for v, fr in table[b]:
                f.write(f"{b},{v:.6f},{fr:.6e}\n")
    rows = dict(search_rows)
    rows.update({k: div[k] for k in ("div_first_edges", "div_first_extra_s", "div_delay_s")})
    write_blocks(stables, rows)
    rc, figs = loop.model_search(stables, n)
    if rc != 0 or any(k not in figs for k in ("search_band", "search_pw", "search_cal_fail")):
        raise BenchError(f"blumodel --search {n} on the full ring table exited {rc}: {figs}")
    if figs["search_cal_fail"] != 0:
        raise BenchError(f"blumodel --search {n} set the calibration-failure flag ({figs})")
    band, pw = int(figs["search_band"]), int(figs["search_pw"])
    if log:
        log(f"loop point: N = {n}, search band {band} pw {pw} (divider timing from band {band0})")
    if band != band0:
        vctl = band_vctl(table, band, target, run.vdd)
        pre = detector_prerun(run, band, vctl, target, tag=f"det_pre_b{band}")
        dm = divider_measure_replay(run, band, vctl, pre)
    else:
        vctl = v0
    if not lo <= vctl <= hi and log:
        log(f"loop point: band {band} reaches N f_ref at {vctl:.4f} V, outside the control window "
            f"{lo:.3f}..{hi:.3f} V")
    return n, band, pw, vctl, pre, dm


def tap_fits(run, pre, p="p1", n="n1"):
    """Fourier fits of the pre-run's taps p, n (settled part) at the ring's period there: (fp, fn, T, swing)."""
    import det_curve
    c = pre["cross"]
    c = c[c > RING_SETTLED]
    T, _ = np.polyfit(np.arange(len(c)), c, 1)
    arr = np.array([[float(x) for x in l.split()] for l in run.blumeas("table", pre["raw"], p, n)[1]])
    sel = arr[:, 0] > RING_SETTLED
    fp = det_curve.fit_taps(arr[sel, 0], arr[sel, 1], 1.0 / T)
    fn = det_curve.fit_taps(arr[sel, 0], arr[sel, 2], 1.0 / T)
    swing = float(np.ptp(arr[sel, 1]))
    if max(fp[3], fn[3]) > FIT_TOL * swing:
        raise BenchError(f"replay fit of {p}, {n}: residual {max(fp[3], fn[3]) * 1e3:.2f} mV rms against a "
                         f"{swing * 1e3:.0f} mV swing")
    return fp, fn, T, swing


def tap_replay(run, pre):
    """The replay parameters of the pre-run's taps p1, n1 (settled part) and the ring's period there."""
    import det_curve
    fp, fn, T, swing = tap_fits(run, pre)
    return det_curve.replay_params(fp, fn, 1.0 / T), T, det_curve.rising_zero(fp, fn, 1.0 / T), \
        max(fp[3], fn[3]), swing


def _replayed(run, work, tag, band, vctl, pre, rep, phases, codes, theta0, i_leak, log):
    """det_curve.sp with the taps replayed: (phase 0..2 pi, charge of a 4 ns cycle, pulse start, width)
    for each (phase about theta0, code); the phase is the replayed ring's, exact, with the deck's own
    crossings checked against it."""
    import det_curve
    params, T, tz, _, _ = rep
    rises = det_curve.place(tz, T, theta0, pre["drv"], phases, det_curve.T0_REPLAY)
    tstop = _ts(rises[-1] + det_curve.CYCLE)
    p = det_curve.base_params(0, vctl, band, len(rises), tstop, REPLAY_STEP, T, params)
    out, points, cpu = det_curve.run_points(run, work, tag, p, rises, codes, pre["drv"], T, log)
    res = []
    for ph_deck, q, ps, w, tr in out:
        # the replayed ring's phase at ref's edge as the deck measured it, which the pulser's load on ref
        # moves from the pre-run's driver delay
        ph = 2 * math.pi * (((tr - tz) / T) % 1.0)
        if abs(wrap(ph - ph_deck)) > 0.03:
            raise BenchError(f"{tag}: the deck's ring phase {ph_deck:.4f} rad against the replay's {ph:.4f}")
        res.append((ph, q + i_leak * (T_REF - det_curve.CYCLE), ps, w))
    return res, points, cpu


def _grid(phases, codes=range(8)):
    """Every code at every phase; phases rising, codes inner, so no phase falls between cycles."""
    pts = sorted((p, c) for p in phases for c in codes)
    return [p for p, _ in pts], [c for _, c in pts]


def detector_curves(run, work, tag, band, vctl, pre, pw_ref, i_leak, phases, log, zero=None, codes=range(8)):
    """One vctl: the replay, the charge's zero at code pw_ref (from its own run about the held zero, or
    zero where given), then the codes at their phases about it. Returns dict(rep, zero_est, rows [(code,
    phase 0..2 pi, q, start, width)], points, cpu)."""
    rep = tap_replay(run, pre)
    p1 = c1 = 0
    if zero is None:
        zr, p1, c1 = _replayed(run, work, tag + "_zero", band, vctl, pre, rep, ZERO_PHASES,
                               [pw_ref] * len(ZERO_PHASES), pre["theta0"], i_leak, log)
        zero = falling_zero([r[0] for r in zr], [r[1] for r in zr])[0]
    ph, codes = _grid(phases, codes)
    res, p2, c2 = _replayed(run, work, tag, band, vctl, pre, rep, ph, codes, zero, i_leak, log)
    rows = [(c,) + r for c, r in zip(codes, res)]
    return dict(rep=rep, zero_est=zero, rows=rows, points=p1 + p2, cpu=c1 + c2)


def detector_check(run, work, band, vctl, pre, pw, z_est, i_leak, rows, log):
    """det_curve.sp with the ring running at code pw (REF_CODE) and CHECK_PHASES, against the replayed curve
    of that code (check_compare). Returns (worst, shift, points, cpu, lines)."""
    import det_curve
    c = pre["cross"]
    c = c[c > RING_SETTLED]
    T, a = np.polyfit(np.arange(len(c)), c, 1)
    ph = sorted(CHECK_PHASES)
    rises = det_curve.place(a, T, z_est, pre["drv"], ph, DP_START)
    tstop = _ts(rises[-1] + det_curve.CYCLE)
    p = det_curve.base_params(1, vctl, band, len(rises), tstop, float(MAXSTEP_MIXED[:-1]) * 1e-12, T)
    out, points, cpu = det_curve.run_points(run, work, "check_live", p, rises, [pw] * len(ph), pre["drv"], T,
                                            log)
    live = [(o[0], o[1] + i_leak * (T_REF - det_curve.CYCLE)) for o in out]
    worst, shift, lines = check_compare(live, [(r[1], r[2]) for r in rows if r[0] == pw])
    return worst, shift, points, cpu, lines


def detector_held(run, work, band, vctl, pre, pw, theta0, i_leak, curve_q, log):
    """det_curve.sp with the taps replayed, code pw at HELD_PHASES about theta0 (the curves' placement), ref
    at f_ref (each cycle the whole number of ring periods nearest T_REF), each phase held for HELD_CYCLES;
    against the curve's charges at the same placed phases (curve_q {phase: charge}). Returns (kd_held,
    kd_curve, worst charge difference of the last cycles, largest move between held cycles, points, cpu):
    the K_d are chords over +-0.02 rad of placed phase. The deck's measured phases differ from the placed
    ones by about 0.001 rad between runs, which is 2-3 % of that chord; the same placement is exact."""
    import det_curve
    params, T, tz, _, _ = tap_replay(run, pre)
    cycle = T_REF - T / 2
    ph = [p for p in HELD_PHASES for _ in range(HELD_CYCLES)]
    rises = det_curve.place(tz, T, theta0, pre["drv"], ph, det_curve.T0_REPLAY, cycle=cycle)
    tstop = _ts(rises[-1] + cycle)
    p = det_curve.base_params(0, vctl, band, len(rises), tstop, REPLAY_STEP, T, params, cycle=cycle)
    out, points, cpu = det_curve.run_points(run, work, "held", p, rises, [pw] * len(ph), pre["drv"], T, log)
    return held_compare([o[1] + i_leak * (T_REF - cycle) for o in out], curve_q) + (points, cpu)


def held_compare(q, curve_q, phases=HELD_PHASES, n=HELD_CYCLES):
    """The held run's charges q (each of phases n times, in order) against the curve's {phase: charge}:
    (kd_held, kd_curve, worst difference of the last cycles, largest move between held cycles), the K_d
    as chords over +-0.02 rad of placed phase."""
    if len(q) != n * len(phases) or any(v not in curve_q for v in phases) or not {-0.02, 0.02} <= set(phases):
        raise BenchError(f"held check: {len(q)} charges for {len(phases)} phases held {n} times")
    last = {v: q[(i + 1) * n - 1] for i, v in enumerate(phases)}
    move = max(abs(q[i * n + k] - q[i * n]) for i in range(len(phases)) for k in range(n))
    kd_h = (last[0.02] - last[-0.02]) / 0.04
    kd_c = (curve_q[0.02] - curve_q[-0.02]) / 0.04
    worst = max(abs(last[v] - curve_q[v]) for v in phases)
    return kd_h, kd_c, worst, move


def check_compare(live, curve):
    """The check in the tables' own frame (each curve's phase from its own falling zero): the running
    ring's points [(phase, charge)] and its zero against the replayed curve [(phase, charge)] and its
    zero. Returns (worst, shift, lines): shift is the running ring's zero less the replay's (rad), worst
    the largest difference at the same phase from each zero, as a share of the replayed curve's larger
    charge at +-CHECK_SCALE from its zero."""
    cur = sorted(curve)
    x = np.array([c[0] for c in cur])
    y = np.array([c[1] for c in cur])
    if len(x) < 4 or len(live) < 2:
        raise BenchError(f"detector check: {len(live)} running-ring points against {len(x)} replayed")
    z_rep = falling_zero(x, y)[0]
    z_live = falling_zero([p for p, _ in live], [q for _, q in live])[0]
    shift = float(wrap(z_live - z_rep))
    scale = max(abs(float(np.interp((z_rep + s) % (2 * math.pi), x, y, period=2 * math.pi)))
                for s in (-CHECK_SCALE, CHECK_SCALE))
    if not scale > 0:
        raise BenchError(f"detector check: the replayed curve has no charge at +-{CHECK_SCALE} rad")
    worst, lines = 0.0, []
    for phase, qq in sorted(live):
        qr = float(np.interp((phase - shift) % (2 * math.pi), x, y, period=2 * math.pi))
        e = (qq - qr) / scale
        worst = max(worst, abs(e))
        lines.append(f"check: phase {float(wrap(phase - z_live)):+.4f} rad from its zero: ring {qq * 1e18:8.2f} aC, "
                     f"replay {qr * 1e18:8.2f} aC ({100 * e:+.2f} % of {scale * 1e18:.1f} aC)")
    return worst, shift, lines


TRIM_OFF_MIN, TRIM_OFF_MAX = -4, 5     # the band offsets that TRIM_PW covers (rtl/blu_seq.sv saturates to them)
TRIM_SVH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "blu_trim.svh")


def trim_table(path=TRIM_SVH):
    """The logic's reset trim (rtl/blu_trim.svh): ({N: band_typ}, {band offset: pw})."""
    text = open(path).read()

    def field(name, bits, count):
        m = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name}\s*=\s*\{{([^}}]*)\}}", text)
        vals = re.findall(rf"{bits}'d(\d+)", m.group(1)) if m else []
        if len(vals) != count:
            raise BenchError(f"{path}: {name} does not hold {count} values of {bits} bits")
        return [int(v) for v in vals]
    band_typ = dict(zip(range(20, 15, -1), field("BAND_TYP", 4, 5)))
    pw = dict(zip(range(TRIM_OFF_MAX, TRIM_OFF_MIN - 1, -1), field("TRIM_PW", 3, TRIM_OFF_MAX - TRIM_OFF_MIN + 1)))
    return band_typ, pw


def search_bands(run):
    """{N: band} that the model's search picks for N = 16..20 on loop_point's search tables."""
    import loop
    bands = {}
    for n in range(16, 21):
        rc, figs = loop.model_search(run.path("det_search_tables"), n)
        if rc != 0 or "search_band" not in figs or figs.get("search_cal_fail") != 0:
            raise BenchError(f"blumodel --search {n} on the full ring table exited {rc}: {figs}")
        bands[n] = int(figs["search_band"])
    return bands


def trim_code(trim, band, n):
    """The code the trim (trim_table's) gives at band for N, the offset saturated as rtl/blu_seq.sv does."""
    band_typ, pw = trim
    return pw[min(TRIM_OFF_MAX, max(TRIM_OFF_MIN, band - band_typ[n]))]


def band_codes(band, ns, trim=None):
    """REF_CODE and the codes the trim gives at band for each N of ns, and at the bands either side of it
    (a neighbour step, review R7)."""
    trim = trim or trim_table()
    return sorted({REF_CODE} | {trim_code(trim, band + d, n) for n in ns for d in (-1, 0, 1)})


def detector_table(run, table, lo, hi, out, i_off, search_rows, log=None, all_codes=False):
    """detector.csv, detector2.csv and the detector's rows of blocks.csv, at every band the model's search
    picks for N = 16..20; i_off = (vctl, current) of the gm cell off. The loop point's band (N_OF_CORNER)
    is measured whole with the running-ring check; every other band at the vctl where its lowest N reaches
    N f_ref, and again at its highest N's (or DET_V2 of the window towards the far side where one N uses
    it). The codes are band_codes' (every code with all_codes, for model/trimgen's tables). Returns (rows,
    pre, divider measurement at the loop point's band and vctl)."""
    n, band, pw, vctl, pre, dm = loop_point(run, table, lo, hi, search_rows, log)
    bands = search_bands(run)
    trim = trim_table()
    say = log or (lambda m: None)
    say("search bands: " + ", ".join(f"N = {k}: band {b}" for k, b in bands.items()))
    uses = {}
    for k, b in bands.items():
        uses.setdefault(b, []).append(k)
    uses.setdefault(band, [n])

    def codes_of(b):
        return list(range(8)) if all_codes else band_codes(b, uses[b], trim)

    det, rows1, rows2 = detector_at(run, table[band], lo, hi, i_off, n, band, pw, vctl, pre, log,
                                    codes=codes_of(band))
    say(f"detector band {band}: codes {', '.join(map(str, codes_of(band)))} (N = "
        f"{', '.join(map(str, sorted(uses[band])))})")
    for b in sorted(uses):
        if b == band:
            continue
        ns = sorted(uses[b])
        v1 = band_vctl(table, b, ns[0] * F_REF, run.vdd)
        v2 = band_vctl(table, b, ns[-1] * F_REF, run.vdd) if len(ns) > 1 else None
        if v2 is not None and abs(v2 - v1) < DET_V2_MIN:
            v2 = None
        pre_b = detector_prerun(run, b, v1, ns[0] * F_REF, tag=f"det_pre_b{b}")
        cb = codes_of(b)
        say(f"detector band {b}: codes {', '.join(map(str, cb))} (N = {', '.join(map(str, ns))}), vctl "
            f"{v1:.4f} V")
        ex, r1, r2 = detector_at(run, table[b], lo, hi, i_off, ns[0], b, trim_code(trim, b, ns[0]), v1, pre_b,
                                 log, codes=cb, v2=v2, check=False, tag=f"b{b}_")
        rows1 += r1
        rows2 += r2
        for c in cb:
            det[f"kd_c_per_rad_pw{c}_b{b}"] = ex[f"kd_c_per_rad_pw{c}"]
        det[f"det_vctl_v_b{b}"] = ex["det_vctl_v"]
        det[f"det2_vctl_v_b{b}"] = ex["det2_vctl_v"]
    write_detector(out, rows1, rows2)
    return det, pre, dm


def write_detector(out, rows1, rows2):
    """detector.csv and detector2.csv from rows (band, vctl, code, phase, charge); each set must hold the same
    bands and codes, one vctl a band."""
    keys = []
    for name, rows in (("detector.csv", rows1), ("detector2.csv", rows2)):
        vctl = {}
        for b, v, c, _, _ in rows:
            if vctl.setdefault(b, v) != v:
                raise BenchError(f"{name}: band {b} at two vctl, {vctl[b]:.6f} and {v:.6f} V")
        if not rows:
            raise BenchError(f"{name}: no rows")
        keys.append(sorted({(r[0], r[2]) for r in rows}))
    if keys[0] != keys[1]:
        raise BenchError("detector.csv and detector2.csv hold different bands or codes")
    for name, rows in (("detector.csv", rows1), ("detector2.csv", rows2)):
        with open(os.path.join(out, name), "w") as f:
            f.write("band,vctl_v,pw,phase_rad,charge_c\n")
            for b, v, c, p, x in sorted(rows, key=lambda r: (r[0], r[2], r[3])):
                f.write(f"{b},{v:.6f},{c},{p:.6f},{x:.6e}\n")


def detector_at(run, curve, lo, hi, i_off, n, band, pw, vctl, pre, log=None, codes=range(8), v2=None,
                check=True, tag=""):
    """The detector at one band, code pw and vctl (pre: the pre-run there; curve: that band's ring points
    [(vctl, f)]) for the given codes, REF_CODE among them, with the running-ring check where check is set;
    the second curve at v2, or DET_V2 of the window towards its far side. Returns (blocks.csv rows, rows
    of detector.csv, rows of detector2.csv), rows as (band, vctl, code, phase, charge)."""
    import det_curve
    say = log or (lambda m: None)
    codes = sorted(set(codes))
    if REF_CODE not in codes or pw not in codes:
        raise BenchError(f"detector: codes {codes} lack REF_CODE {REF_CODE} or the loop's pw {pw}")
    f0 = n * F_REF
    work = det_curve.workdir(run)
    leak = float(np.interp(vctl, i_off[0], i_off[1]))
    rc = REF_CODE
    d1 = detector_curves(run, work, tag + "curve1", band, vctl, pre, rc, leak, DET_PHASES, log, codes=codes)
    th_l = [r[1] for r in d1["rows"] if r[0] == rc]
    q_l = [r[2] for r in d1["rows"] if r[0] == rc]
    z, bracket, _ = falling_zero(th_l, q_l)
    worst = shift = cc = pc = 0
    if check:
        worst, shift, pc, cc, lines = detector_check(run, work, band, vctl, pre, rc, d1["zero_est"], leak,
                                                     d1["rows"], log)
        for line in lines:
            say(line)
        say(f"check: worst {100 * worst:.2f} % (bound {100 * CHECK_TOL:.0f} %), the running ring's zero "
            f"{shift:+.4f} rad from the replay's (bound {CHECK_SHIFT} rad)")
        if worst > CHECK_TOL or abs(shift) > CHECK_SHIFT:
            raise BenchError(f"detector: the replayed curve misses the running ring's by {100 * worst:.2f} % "
                             f"(bound {100 * CHECK_TOL:.0f} %) or its zero by {shift:+.4f} rad (bound {CHECK_SHIFT})")
    held = {}
    if check:
        grid = zip(*_grid(DET_PHASES, codes))
        curve_q = {ph: r[2] for (ph, c), r in zip(grid, d1["rows"]) if c == pw == r[0] and ph in HELD_PHASES}
        if sorted(curve_q) != sorted(HELD_PHASES):
            raise BenchError(f"held check: the curve of pw {pw} lacks points at {HELD_PHASES} rad")
        kd_h, kd_c, hq, hmove, hp, hc = detector_held(run, work, band, vctl, pre, pw, d1["zero_est"], leak,
                                                      curve_q, log)
        pc += hp
        cc += hc
        dev = kd_h / kd_c - 1
        say(f"held check: pw {pw}, whole reference cycles, each phase held {HELD_CYCLES}: K_d {kd_h:.4e} C/rad "
            f"against the curve's {kd_c:.4e} ({100 * dev:+.2f} %, bound {100 * HELD_TOL:.0f} %); charges within "
            f"{hq * 1e18:.2f} aC of the curve, {hmove * 1e18:.2f} aC between held cycles")
        if not abs(dev) <= HELD_TOL:
            raise BenchError(f"detector: over whole reference cycles K_d reads {100 * dev:+.2f} % from the curves' "
                             f"(bound {100 * HELD_TOL:.0f} %)")
        held = dict(det_held_kd_pct=100 * dev, det_held_q_c=hq, det_held_move_c=hmove)
    # the lock point is the running ring's: the replay misses the hold edge's kick on the taps
    z_rep = z
    z = (z + shift) % (2 * math.pi)
    # the second vctl: v2, or the same band DET_V2 of the window towards its far side
    if v2 is None:
        v2 = vctl + DET_V2 * (hi - lo) * (1 if vctl < 0.5 * (lo + hi) else -1)
    f2 = float(np.interp(v2, [p[0] for p in sorted(curve)], [p[1] for p in sorted(curve)]))
    pre2 = detector_prerun(run, band, v2, f2, tag=f"det2_pre{'_b%d' % band if tag else ''}", walk=DP_WALK2)
    leak2 = float(np.interp(v2, i_off[0], i_off[1]))
    # placed about the first vctl's zero moved by the held zeros' difference (0.05 rad apart at tt)
    z2_est = (z_rep + wrap(pre2["theta0"] - pre["theta0"])) % (2 * math.pi)
    d2 = detector_curves(run, work, tag + "curve2", band, v2, pre2, rc, leak2, DET2_PHASES, log, zero=z2_est,
                         codes=codes)
    z2 = falling_zero([r[1] for r in d2["rows"] if r[0] == rc], [r[2] for r in d2["rows"] if r[0] == rc])[0]
    extra = {}
    # each table's phase 0 is its own REF_CODE zero in the replay (lock_phase_rad, lock_phase2_rad)
    tables = []
    for d, zz, vv in ((d1, z_rep, vctl), (d2, z2, v2)):
        tables.append([(band, vv, c, float(wrap(r[1] - zz)), r[2]) for c in codes for r in d["rows"] if r[0] == c])
    for c in codes:
        th = [r[1] for r in d1["rows"] if r[0] == c]
        q = [r[2] for r in d1["rows"] if r[0] == c]
        zc, br, kd = falling_zero(th, q)
        if kd >= 0:
            raise BenchError(f"detector: band {band} code {c}'s charge rises with phase at its zero")
        if br < KD_BRACKET:
            raise BenchError(f"detector: band {band} code {c}'s K_d from points {br:.4f} rad apart (at least "
                             f"{KD_BRACKET})")
        extra[f"kd_c_per_rad_pw{c}"] = kd
        extra[f"det_zero_rad_pw{c}"] = float(wrap(zc - z_rep))
        extra[f"pul_width_s_pw{c}"] = float(np.mean([r[4] for r in d1["rows"] if r[0] == c]))
    width = np.array([extra[f"pul_width_s_pw{c}"] for c in codes])
    k = np.array(codes) + 2.0
    extra["t_inv_s"] = float(np.dot(width, k) / np.dot(k, k))
    pts = d1["points"] + d2["points"] + pc
    extra.update(det_band=band, det_vctl_v=vctl, det_f_hz=f0, det_n=n, det_ref_code=rc, det_loop_code=pw,
                 lock_phase_rad=z, lock_phase_est_rad=d1["zero_est"], lock_phase_held_rad=pre["theta0"],
                 det_kd_bracket_rad=bracket, det_leak_a=leak, det2_vctl_v=v2, det2_f_hz=f2,
                 lock_phase2_rad=(z2 + shift) % (2 * math.pi), pul_start_s=float(np.mean([r[3] for r in d1["rows"] if r[0] == rc])),
                 det_held_cm_v=pre["cm"], ref_driver_s=pre["drv"], det_check_pct=100 * worst,
                 det_replay_fit_v=d1["rep"][3], det_points=pts, det_check_shift_rad=shift,
                 lock_phase_replay_rad=z_rep, **held)
    say(f"detector: band {band}, pw {pw}, vctl {vctl:.4f} / {v2:.4f} V, lock {z:.4f} rad (pw {rc}), K_d "
        f"{extra[f'kd_c_per_rad_pw{pw}']:.4e} C/rad (pw {pw}); det_curve decks {pts} points, "
        f"{d1['cpu'] + d2['cpu'] + cc:.0f} s")
    return extra, tables[0], tables[1]

# -------------------------------------------------------------------------------------------- divider
# The ring at the detector's band and vctl with the divider on p2/n2 (its own input inverters are those
# taps' loads) at N nearest the ring's frequency; div_rst falls half a ring period after a rising crossing
# of p1 - n1. The ring's edges here are the instants it passes its lock phase (lock_phase_rad after the
# rising crossing of p1 - n1), where the detector's phase is zero, so that one ring phase serves the
# model's divider and detector alike: div_first_edges counts them from div_rst's fall (vdd/2) to the last
# one before div_out's first rise (vdd/2), div_first_extra_s is the time from that edge to the rise;
# div_delay_s is the same time for the next rise, which must come 2N edges later. div_out carries a pfd
# input and 1 fF for blu_ctrl's div_clk input, as r2 does in r2_delay (rdiv2 holds the same 1 fF), so
# that the two delays differ only by the paths that drive them (review H10).
def divider_measure(run, band, vctl, pre):
    """The divider deck at band and vctl (pre: that point's pre-run): dict(n, T, raw, c1, t_fall, rises)."""
    f0 = 1.0 / pre["T"]
    n = min(max(round(f0 / F_REF), 16), 20)
    c = pre["cross"]
    c = c[c > RING_SETTLED]
    T, a = np.polyfit(np.arange(len(c)), c, 1)
    k = math.ceil((RING_SETTLED - a) / T)
    t_rel = a + (k + 0.5) * T - EDGE / 2
    # the first rise comes after 29 edges at every corner; a deck that ends before the second reruns longer
    for extra in DIV_EXTRA:
        raw, c1, t_fall, rises = _divider_run(run, band, vctl, n, t_rel, _ts(t_rel + (2 * n + extra) * T))
        if len(rises) >= 2:
            break
    return dict(n=n, T=T, c1=c1, t_fall=t_fall, rises=rises, band=band, vctl=vctl)


# The detector's own divider deck replays the pre-run's taps p2, n2 in place of the running ring, as the
# detector's decks replay p1, n1 (the same fit; in the pre-run p2, n2 carry the rule's loads, which the
# divider's input inverters are): 142 devices instead of 206, and no ring start-up before the release. The
# ring's edges are the replayed p1 - n1's rising zeros.
DIV_T0_REPLAY = 1.0e-9   # five clock periods or more in reset before the release


def _series_text(fit, w):
    dc, a, b, _ = fit
    return f"{dc:.10g}\n" + "".join(f"+ + {a[k]:.10g}*cos({k + 1}*{w:.12g}*time) + {b[k]:.10g}*sin({k + 1}*{w:.12g}*time)\n"
                                    for k in range(len(a)))


def divider_measure_replay(run, band, vctl, pre):
    """The divider deck on the replayed taps of pre (that point's pre-run): dict as divider_measure."""
    import det_curve
    fp, fn, T, _ = tap_fits(run, pre)
    f2p, f2n, _, _ = tap_fits(run, pre, "p2", "n2")
    f0 = 1.0 / T
    n = min(max(round(f0 / F_REF), 16), 20)
    a = det_curve.rising_zero(fp, fn, f0)
    k = math.ceil((DIV_T0_REPLAY - a) / T)
    t_rel = a + (k + 0.5) * T - EDGE / 2
    w = 2 * math.pi * f0
    for extra in DIV_EXTRA:
        tstop = _ts(t_rel + (2 * n + extra) * T)
        body = f"""
Vdd vdd 0 {{vdd}}
Bp2 p2 0 V = {_series_text(f2p, w)}Bn2 n2 0 V = {_series_text(f2n, w)}{bits(n - 16, ['ns0', 'ns1', 'ns2', 'ns3'])}
Xdiv vdd 0 p2 n2 ns0 ns1 ns2 ns3 div_rst div_out divider
Cdo div_out 0 1f
{inst(run, 'pl', 'pfd', {'vdd': 'vdd', 'vss': '0', 'r': '0', 'd': 'div_out', 'rst': 'vdd', 'up': 'lu', 'dn': 'ld'})}
Vdrst div_rst 0 PWL(0 {{vdd}} {t_rel:.15e} {{vdd}} {t_rel + EDGE:.15e} 0)
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(div_out) v(div_rst)
"""
        raw = run.ngspice(run.deck("divider_replay", body, ["divider"]), tstop)
        t_fall = run.edges(raw, "div_rst", run.vdd / 2, "fall")
        rises = run.edges(raw, "div_out", run.vdd / 2, "rise")
        if len(rises) >= 2:
            break
    c1 = a + T * np.arange(0, math.ceil(tstop / T) + 2)
    return dict(n=n, T=T, c1=c1, t_fall=t_fall, rises=rises, band=band, vctl=vctl)


def divider_from(dm, pre, lock_phase):
    """The divider's figures from its deck, the ring's edges taken at lock_phase."""
    n, T, c1, t_fall, rises = dm["n"], dm["T"], dm["c1"], dm["t_fall"], dm["rises"]
    # the model's ring edges: the instants the ring passes its lock phase
    cross = c1[:-1] + lock_phase / (2 * math.pi) * np.diff(c1)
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


def divider_figures(run, band, vctl, pre, lock_phase):
    return divider_from(divider_measure(run, band, vctl, pre), pre, lock_phase)


DIV_EXTRA = (33, 44)   # ring periods beyond 2N in the divider deck: 29 to the first rise, then a margin


def _divider_run(run, band, vctl, n, t_rel, tstop):
    """The divider deck; returns the raw file, p1 - n1's rising crossings, div_rst's falls, div_out's rises."""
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
{inst(run, 'pl', 'pfd', {'vdd': 'vdd', 'vss': '0', 'r': '0', 'd': 'div_out', 'rst': 'vdd', 'up': 'lu', 'dn': 'ld'})}
Vdrst div_rst 0 PWL(0 {{vdd}} {t_rel:.15e} {{vdd}} {t_rel + EDGE:.15e} 0)
Bd d1 0 V=v(p1)-v(n1)
{ring_ic()}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(d1) v(div_out) v(div_rst)
"""
    raw = run.ngspice(run.deck("divider", body, ["divider"]), tstop)
    c1 = np.array(run.edges(raw, "d1", 0.0, "rise"))
    return (raw, c1, run.edges(raw, "div_rst", run.vdd / 2, "fall"),
            run.edges(raw, "div_out", run.vdd / 2, "rise"))


# ---------------------------------------------------------------------- dead zones and reference / 2
# The dead zones and the flags' shortest passed pulses come from the plain deck benches/dzd_deadzone.sp
# (benches/dzd_deadzone.py): one pfd - dzd - cp chain with r and d through real drivers, the bias block,
# comparisons at 125 MHz, both sides, coarse then fine ladders (review H9, H14).
def deadzones(run, log=None):
    """dz_narrow_s, dz_narrow_dn_s, dz_wide_s, dz_wide_dn_s, the flags' leads and shortest passed pulses
    (dz_flag_*), and r2_delay_s."""
    import dzd_deadzone
    out = dzd_deadzone.measure(run, log)
    points = out.pop("dz_points")
    if log:
        for line in dzd_deadzone.report(out):
            log(line)
        log(f"dead-zone deck: {points} time points in all")
    out["r2_delay_s"] = r2_delay(run)
    return out


# The reference divide-by-2 (rdiv2) on ref behind the two tapload inverters, loaded by a pfd input.
def r2_delay(run):
    rises = [0.5e-9 + k * 1e-9 for k in range(6)]
    tstop = _ts(rises[-1] + 0.3e-9)
    body = REF_DRIVER + TAPLOAD + f"""
Vdd vdd 0 {{vdd}}
{_r2_load(run)}
{inst(run, 'pl', 'pfd', {'vdd': 'vdd', 'vss': '0', 'r': 'r2', 'd': '0', 'rst': 'vdd', 'up': 'lu', 'dn': 'ld'})}
{R2_IC}{ref_source(rises, 0.5e-9, tstop)}
.options {OPTIONS}
.tran 0.5p {tstop:.6e} 0 {MAXSTEP_MIXED}
.save v(ref) v(r2)
"""
    raw = run.ngspice(run.deck("r2", body), tstop)
    ref_r = np.array(run.edges(raw, "ref", run.vdd / 2, "rise"))
    r2_r = run.edges(raw, "r2", run.vdd / 2, "rise", 0.6e-9, tstop)
    if len(r2_r) < 2:
        raise BenchError("reference divide-by-2: fewer than two rises")
    return float(np.mean([t - ref_r[ref_r < t].max() for t in r2_r]))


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


def lap_timer(log=None):
    """(times, lap): lap(name) records the wall and ngspice CPU seconds since the last lap under name in
    times, and logs them."""
    import resource
    import time

    def cpu():
        return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    times, last = {}, [time.time(), cpu()]

    def lap(name):
        now, cnow = time.time(), cpu()
        times[name] = (now - last[0], cnow - last[1])
        last[:] = [now, cnow]
        if log:
            log(f"{name}: {times[name][0]:.0f} s, ngspice cpu {times[name][1]:.0f} s")
    return times, lap


def all_tables(run, out, log=None, all_codes=False):
    """Every table of the corner into folder out; returns the part times in seconds."""
    import window as win
    os.makedirs(out, exist_ok=True)
    times, lap = lap_timer(log)

    v, cur, vmid, pump, hold_ohm, i_off = pump_table(run, out)
    lo, hi = win.window_from(v, cur)
    lo, hi = float(lo), float(hi)
    if not (0.0 <= lo < hi <= run.vdd):
        raise BenchError(f"control window {lo:.3f}..{hi:.3f} V is not inside 0..vdd")
    mid = 0.5 * (lo + hi)
    i_up_mid = float(np.interp(mid, pump[0], pump[1]))
    i_dn_mid = float(np.interp(mid, pump[0], pump[2]))
    lap("pump_window")
    rtab, ring_rows = ring_table(run, lo, hi, out)
    lap("ring")
    rz, cz, cp, _ = filter_values(run)
    search_rows = {"corner": run.corner, "f_ref_hz": F_REF, "vmid_v": vmid, "rz_ohm": rz, "cz_f": cz, "cp_f": cp,
                   "hold_ohm": hold_ohm, "vctl_lo_v": lo, "vctl_hi_v": hi}
    det, pre, dm = detector_table(run, rtab, lo, hi, out, i_off, search_rows, log, all_codes)
    lap("detector")
    div = divider_from(dm, pre, det["lock_phase_rad"])
    lap("divider")
    dz = deadzones(run, log)
    lap("deadzone")
    # the pump's charge against the lead beyond each side's narrow window (the model's passed pulse) and its
    # idle currents, at three levels of this window; the pump charge deck's width at the pump's input is not
    # that width (doc/pump.md)
    import cp_charge
    import cp_lead
    cp_lead.measure(run, out, dz["dz_narrow_s"], dz["dz_narrow_dn_s"], cp_charge.levels(lo, hi), log=log)
    lap("pump_charge")
    rz, cz, cp, _ = filter_values(run)
    rows = {"corner": run.corner, "vdd_v": run.vdd, "temp_c": run.temp, "f_ref_hz": F_REF,
            "rz_ohm": rz, "cz_f": cz, "cp_f": cp, "vmid_v": vmid, "vctl_lo_v": lo, "vctl_hi_v": hi,
            "dz_narrow_s": dz["dz_narrow_s"], "dz_wide_s": dz["dz_wide_s"],
            "dz_narrow_dn_s": dz["dz_narrow_dn_s"],
            "dz_flag_min_up_s": dz["dz_flag_min_up_s"], "dz_flag_min_dn_s": dz["dz_flag_min_dn_s"],
            "div_delay_s": div["div_delay_s"], "div_first_edges": div["div_first_edges"],
            "div_first_extra_s": div["div_first_extra_s"], "r2_delay_s": dz["r2_delay_s"],
            "pul_start_s": det["pul_start_s"], "t_inv_s": det["t_inv_s"], "hold_ohm": hold_ohm,
            "i_up_mid_a": i_up_mid, "i_dn_mid_a": i_dn_mid}
    rows.update(ring_rows)
    for d in (div, dz, det):
        for k, val in d.items():
            rows.setdefault(k, val)
    write_blocks(out, rows)
    return times, rows
