#!/usr/bin/env python3
"""Short tests of the loop and agree benches' gates (design review H1, H2, H3) on synthetic inputs
(tests/cases/gates), with no long simulation: the start check, a deck that stops, a ring that cannot reach.
Scratch files go to a fresh folder under /tmp/gates-tests/. Ends with "N passed, M failed"; exits 1 on a
failure."""
import contextlib
import io
import math
import os
import shutil
import sys
import tempfile
import traceback

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases", "gates")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import agree  # noqa: E402
import loop  # noqa: E402
import ringnoise  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

os.makedirs("/tmp/gates-tests", exist_ok=True)
WORK = tempfile.mkdtemp(dir="/tmp/gates-tests")
N = 20
F_G = N * loop.F_REF
VDD = 0.7
TABLE_VMID = 0.4345401            # vmid of the committed tt lean tables
KV = 2e9                          # Hz/V of the synthetic ring


class Sentinel(Exception):
    """Raised by a stand-in to show that the bench went on past the point under test."""


@contextlib.contextmanager
def patched(obj, **kw):
    old = {k: getattr(obj, k) for k in kw}
    for k, v in kw.items():
        setattr(obj, k, v)
    try:
        yield
    finally:
        for k, v in old.items():
            setattr(obj, k, v)


def quiet(fn, *a, **kw):
    """fn's result with its stdout and stderr kept; returns (result, stdout text)."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        r = fn(*a, **kw)
    return r, out.getvalue()


def raises(fn, *a, match="", **kw):
    """The BenchError fn raises, checked to contain `match`; a return or another exception fails."""
    try:
        quiet(fn, *a, **kw)
    except BenchError as e:
        if match not in str(e):
            raise AssertionError(f"BenchError without {match!r}: {e}")
        return str(e)
    raise AssertionError(f"{fn.__name__} raised no BenchError")


def close(a, b, tol, what):
    if not abs(a - b) <= tol:
        raise AssertionError(f"{what}: {a:.9g}, expected {b:.9g} within {tol:.3g}")


# ---------------------------------------------------------------- synthetic whole-deck start (raw file)
def write_raw(path, names, data):
    """An ngspice binary raw file of one transient plot (doubles, point-major)."""
    n = len(data[0])
    head = ("Title: gates test\nDate: Thu Jan  1 00:00:00  1970\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {n}\nVariables:\n"
            + "".join(f"\t{i}\t{nm}\t{'time' if i == 0 else 'voltage'}\n" for i, nm in enumerate(names))
            + "Binary:\n")
    with open(path, "wb") as f:
        f.write(head.encode())
        f.write(np.ascontiguousarray(np.array(data).T, dtype="<f8").tobytes())


def synthetic_start(path, fast, offset, bump=0.0, t_stop=12e-9, dt=0.5e-12, extra=None):
    """The whole deck's first 12 ns as measure_start reads them: a ring running `fast` above N f_ref at the
    start's vctl (v_s), plus K_v (vctl - v_s) where vctl carries a bump of `bump` volts over 4-6 ns; the
    sampled difference pi - ni rising through zero a fixed phase after the output's rising edge; the hold
    gate ckb falling `offset` after the rising crossing nearest 3 ns, then every reference cycle. Past
    12 ns (t_stop beyond it) the points are 5 ps apart; extra = {vector: function of t} adds vectors.
    Returns (state, plan) as the bench would give them."""
    v_s = 0.35
    t = np.arange(0.0, min(t_stop, 12e-9) + dt / 2, dt)
    if t_stop > t[-1] + dt / 2:
        t = np.concatenate([t, t[-1] + 5e-12 * np.arange(1, int(round((t_stop - t[-1]) / 5e-12)) + 1)])
    v = v_s + bump * np.clip(np.minimum((t - 4e-9) / 0.2e-9, (6e-9 - t) / 0.2e-9), 0.0, 1.0)
    integ = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1] - 2 * v_s) * np.diff(t))])
    phi = F_G * (1 + fast) * t + KV * integ + 0.1          # cycles
    clk = VDD / 2 + 0.3 * np.sin(2 * np.pi * phi)
    d = 0.6 * np.sin(2 * np.pi * (phi - 0.3))
    z = loop.crossings(t, d, "rise")
    z0 = z[np.argmin(abs(z - 3e-9))]
    holds = z0 + offset + loop.T_REF * np.arange(-1, 4)
    ckb = np.full_like(t, VDD)
    for h in holds:                                         # 5 ps edges, low for 2 ns from each hold edge
        ckb = np.minimum(ckb, np.clip(VDD * (0.5 - np.minimum(t - h, h + 2e-9 - t) / 5e-12), 0, VDD))
    extra = extra or {}
    write_raw(path, ["time", "v(clk_out)", "v(vctl)", "v(x1.xdet.xs.pi)", "v(x1.xdet.xs.ni)",
                     "v(x1.xdet.xs.ckb)"] + list(extra),
              [t, clk, v, VDD / 2 + d / 2, VDD / 2 - d / 2, ckb] + [fn(t) for fn in extra.values()])
    return dict(kv=KV), dict(vctl=v_s, sign_pn=1, t_hold0=z0 + loop.REF_OFFSET)


class FakeRun:
    """What the start functions use of a Run: vdd, blumeas and edges on real raw files."""
    vdd = VDD
    blumeas = spice.Run.blumeas
    edges = spice.Run.edges


# ---------------------------------------------------------------- H1: the start
def test_measure_start_known():
    state, plan = synthetic_start(os.path.join(WORK, "s1.raw"), 5.0e-4, 25e-12, bump=2e-3)
    fast, off = loop.measure_start(FakeRun(), os.path.join(WORK, "s1.raw"), state, plan, N)
    close(fast, 5.0e-4, 2e-6, "fast, vctl bump taken out")
    close(off, 25e-12, 0.05e-12, "offset")
    state, plan = synthetic_start(os.path.join(WORK, "s2.raw"), -1.5e-4, -40e-12)
    fast, off = loop.measure_start(FakeRun(), os.path.join(WORK, "s2.raw"), state, plan, N)
    close(fast, -1.5e-4, 2e-6, "slow ring")
    close(off, -40e-12, 0.05e-12, "hold edge before the crossing")


def test_measure_start_garbled():
    state, plan = synthetic_start(os.path.join(WORK, "s3.raw"), 5e-4, 25e-12)
    raises(loop.measure_start, FakeRun(), os.path.join(WORK, "s3.raw"), state, dict(plan, t_hold0=30e-9), N,
           match="no hold edge")
    raises(loop.measure_start, FakeRun(), os.path.join(WORK, "missing.raw"), state, plan, N)
    raises(loop.start_fast, [1e-9, 2e-9], [0, 1e-9], [0.3, 0.3], 0.3, 1.0, 2e-10, match="output edges")


def test_start_gate():
    quiet(loop.start_gate, 5.4e-4, 26e-12)
    quiet(loop.start_gate, 4.1e-4, 23e-12)
    raises(loop.start_gate, 3.0e-4, 25e-12, match="fast")
    raises(loop.start_gate, 7.0e-4, 25e-12, match="fast")
    raises(loop.start_gate, 5.0e-4, 30e-12, match="offset")
    raises(loop.start_gate, 5.0e-4, 20e-12, match="offset")
    raises(loop.start_gate, float("nan"), 25e-12, match="fast")


def bench_with(raw=None, deck_error=None, tag="b", out=None):
    """bench loop's bench() with its state, plan and check stood in for, the whole deck giving `raw` or
    raising `deck_error`; returns the whole deck's calls and the BenchError's message (or None). A list
    `out` gets the bench's figures ({name: value}) on a return and on a BenchError alike."""
    calls = []

    def deck(run, state, plan, n, **kw):
        calls.append(kw)
        if deck_error:
            raise BenchError(deck_error)
        return raw, 1.0

    state, plan = synthetic_start(os.path.join(WORK, "ok.raw"), 5e-4, 25e-12)
    state.update(band=10, pw=3, vctl=0.35, source="model", f=F_G)
    plan.update(f_start=F_G * 1.0005, d_hold=30e-12, check_fast=4e-4, check_offset=20e-12)
    argv = sys.argv
    sys.argv = ["loop.py", "--corner", "tt", "--dir", os.path.join(WORK, f"bench_{tag}")]
    try:
        with patched(loop, locked_state=lambda run, n: state, start_plan=lambda run, st, n, pul_en: plan,
                     start_check=lambda run, st, p, n, pul_en: p, whole_deck=deck):
            text = io.StringIO()
            try:
                with contextlib.redirect_stdout(text), contextlib.redirect_stderr(io.StringIO()):
                    loop.bench()
                return calls, None
            except BenchError as e:
                return calls, str(e)
            finally:
                if out is not None:
                    out.append({k.strip(): float(v) for k, _, v in
                                (line.partition("=") for line in text.getvalue().splitlines()) if v})
    finally:
        sys.argv = argv


def test_bench_start_gate():
    synthetic_start(os.path.join(WORK, "slow.raw"), 3.0e-4, 25e-12)
    calls, err = bench_with(raw=os.path.join(WORK, "slow.raw"), tag="slow")
    if not err or "misses its aim" not in err:
        raise AssertionError(f"a start 3e-4 fast passed the bench's gate ({err})")
    synthetic_start(os.path.join(WORK, "late.raw"), 5.0e-4, 31e-12)
    calls, err = bench_with(raw=os.path.join(WORK, "late.raw"), tag="late")
    if not err or "offset" not in err:
        raise AssertionError(f"a start 31 ps off passed the bench's gate ({err})")
    # on its aim the start passes; the synthetic raw then lacks the loop's own vectors
    calls, err = bench_with(raw=os.path.join(WORK, "ok.raw"), tag="ok")
    if err and "misses its aim" in err:
        raise AssertionError(f"a start on its aim failed: {err}")


class LeanRun:
    """A Run stand-in for start_plan: ring crossings every ring period."""
    vdd = VDD

    def __init__(self, f):
        self.f = f

    def edges(self, raw, vec, level, sense, *t):
        return list(0.2e-9 + np.arange(40) / self.f)


def test_start_plan_gate():
    target = F_G * (1 + loop.START_FAST)
    st = dict(band=10, pw=3, vctl=0.35, vz=0.35, f=F_G, kv=5e9)
    for miss, fails in ((3e-4, True), (-2e-4, True), (5e-5, False)):
        f = target * (1 + miss)
        with patched(loop, driver_delays=lambda run, pw, v: (20e-12, 30e-12, 10e-12, 1),
                     ring_snapshot=lambda run, b, v, n, tag, start=None, aim=None: ({"rp1": 0.3}, f, "settled", v, 0),
                     phase_run=lambda run, b, v, n, tag, snap: ("raw", [6e-9, 10e-9], f)):
            if fails:
                raises(loop.start_plan, LeanRun(f), st, N, match="lean phase run")
            else:
                quiet(loop.start_plan, LeanRun(f), st, N)


class SnapRun:
    """A Run stand-in for ring_snapshot: a ring of F_G + KV (vctl - V0) Hz, unsettled in its first deck (from
    the kick; its two windows 1e-5 apart), or in every deck where drift is set; each deck is its vctl."""
    vdd = VDD
    V0 = 0.35

    def __init__(self, drift=0.0):
        self.decks, self.drift = [], drift

    def deck(self, name, body, levels=()):
        return body

    def ngspice(self, deck, tstop=None):
        self.decks.append(float(deck))
        return deck

    def blumeas(self, what, raw, *vecs):
        return {}, [f"{t:.6e} 0.3" for t in (loop.T_SNAP - 2 * loop.SNAP_WIN, loop.T_SNAP)]

    def edges(self, raw, vec, level, sense, t0, t1):
        f = F_G + KV * (float(raw) - self.V0)
        d = self.drift or (1e-5 if len(self.decks) == 1 else 0.0)
        mid = t0 + (t1 - t0) / 2
        a = t0 + np.arange(0, (mid - t0) * f) / f
        b = a[-1] + np.arange(1, (t1 - a[-1]) * f * (1 - d)) / (f * (1 - d))
        return list(np.concatenate([a, b[b <= t1]]))


def test_snapshot_aim():
    stand = dict(ring_nodes=lambda run: ["rp1"], lean_phase_deck=lambda run, b, v, n, ic, t, d, save: f"{v:.12f}")
    with patched(loop, **stand):
        # 1e-3 off: moved once settled (the second deck), then settled at the new vctl in one deck
        run = SnapRun()
        target = F_G * (1 + 1e-3)
        _, f, _, v, made = quiet(loop.ring_snapshot, run, 10, SnapRun.V0, N, "t", aim=(target, 1e-4, KV, 1))[0]
        if made != 1 or len(run.decks) != 3 or run.decks[1] != SnapRun.V0:
            raise AssertionError(f"aim from 1e-3: {made} move(s), decks at {run.decks}")
        close(f, target, 1e-6 * target, "the aimed ring")
        # 3e-5 off (inside SNAP_KEEP, outside 2e-5): moved, the snapshot kept, no third deck
        run = SnapRun()
        target = F_G * (1 + 3e-5)
        _, _, _, v, made = quiet(loop.ring_snapshot, run, 10, SnapRun.V0, N, "t", aim=(target, 2e-5, KV, 3))[0]
        if made != 1 or len(run.decks) != 2:
            raise AssertionError(f"aim from 3e-5: {made} move(s), {len(run.decks)} decks")
        close(v, SnapRun.V0 + 3e-5 * F_G / KV, 1e-9, "vctl after a kept snapshot")
        # no corrections left: the ring stays where it is and the caller's gate judges it
        run = SnapRun()
        _, _, _, v, made = quiet(loop.ring_snapshot, run, 10, SnapRun.V0, N, "t", aim=(target, 2e-5, KV, 0))[0]
        if made != 0 or v != SnapRun.V0:
            raise AssertionError(f"aim with no corrections moved vctl to {v}")
        # never settled: fails after SNAP_RUNS decks
        raises(loop.ring_snapshot, SnapRun(drift=1e-5), 10, SnapRun.V0, N, "t", aim=(target, 2e-5, KV, 3),
               match="not settled")


def test_agree_check_length():
    # the check run ends 0.5 ns after the last hold edge it measures, on a whole 10 ps that the deck's
    # printed stop time (6 digits after the point) does not round below, and never after T_CHECK
    for t_src, want in ((2.6223983172e-9, 11.16e-9), (0.1e-9, 12.63e-9), (0.47e-9, 13e-9)):
        plan = dict(t_src=t_src, d_hold=28.2e-12)
        got = []

        def deck(run, st, pl, n, t_stop, **kw):
            got.append(t_stop)
            raise Sentinel()
        with patched(loop, whole_deck=deck):
            try:
                agree.settle_start(None, {}, plan, N, {})
            except Sentinel:
                pass
        h = agree.hold_edges(plan, agree.T_CHECK_FROM, agree.T_CHECK - 0.5e-9)
        t = got[0]
        close(t, want, 1e-15, f"check stop for t_src {t_src:.4g}")
        if not (h[-1] + agree.T_CHECK_PAST <= t <= agree.T_CHECK and float(f"{t:.6e}") >= t * (1 - 1e-9)):
            raise AssertionError(f"check stop {t!r} for hold edges {h}")


def agree_with(f_res, deck_error=None):
    calls = []

    def deck(run, st, plan, n, **kw):
        calls.append(kw)
        if deck_error:
            raise BenchError(deck_error)
        raise Sentinel()

    plan = dict(f_start=F_G)
    with patched(loop, start_plan=lambda *a, **k: plan, whole_deck=deck), \
            patched(agree, settle_start=lambda run, st, p, n, blk, tag="": (p, f_res, 0.01)):
        try:
            quiet(agree.transistor_step, None, {}, N, {})
        except Sentinel:
            return calls, None
        except BenchError as e:
            return calls, str(e)
    return calls, None


def test_agree_start_gate():
    calls, err = agree_with(5e-5)
    if not err or "agree start check" not in err or calls:
        raise AssertionError(f"a start 5e-5 off N f_ref passed agree's gate ({err}, deck calls {len(calls)})")
    calls, err = agree_with(-3e-5)
    if not err or calls:
        raise AssertionError("a start -3e-5 off passed agree's gate")
    calls, err = agree_with(5e-6)
    if err or len(calls) != 1:
        raise AssertionError(f"a start 5e-6 off did not reach the deck ({err})")


# ---------------------------------------------------------------- ringnoise: the snapshot's length
def drifting_crossings(t_stop, per0=200e-12, amp=0.0, tau=1e-9, ramp=0.0):
    """Rising crossings of a ring whose period is per0 (1 + amp exp(-t / tau) + ramp t / 1 ns)."""
    t, out = 0.0, []
    while t < t_stop:
        t += per0 * (1 + amp * math.exp(-t / tau) + ramp * t / 1e-9)
        out.append(t)
    return out[:-1]


class RingSnapRun:
    """What ringnoise.snapshot uses of a Run: edges of the drifting ring over the deck's length (read from
    ring_len.spice as the stand-in deck left it), the vectors and the last point."""
    dir = WORK

    def __init__(self, work, **ring):
        self.work, self.ring, self.lengths = work, ring, []

    def deck(self, run, work, name, raw=None):
        text = open(os.path.join(work, "ring_len.spice")).read()
        self.lengths.append(int(text.split(".tran 4p ")[1].split("n")[0]))
        return ""

    def edges(self, raw, vec, level, sense):
        return drifting_crossings(self.lengths[-1] * 1e-9, **self.ring)

    def blumeas(self, what, raw, *vecs):
        return {}, ["v(p1) v(n1) v(d)"]


def snap_with(**ring):
    work = tempfile.mkdtemp(dir=WORK)
    run = RingSnapRun(work, **ring)
    with patched(ringnoise, deck=run.deck, table=lambda r, raw, vecs: np.array([[1e-9, 0.2, 0.6]])):
        try:
            return quiet(ringnoise.snapshot, run, work)[0], run.lengths, None
        except BenchError as e:
            return None, run.lengths, str(e)


def test_ring_snapshot_length():
    # the windows: the last two 4 ns of the run, each its mean period
    e = drifting_crossings(16e-9, ramp=1e-5)
    p = ringnoise.snap_periods(e, 16)
    close(p[1] / p[0] - 1, 4e-5, 2e-6, "two windows 4 ns apart on a 1e-5/ns ramp")
    raises(ringnoise.snap_periods, [1e-9, 2e-9, 11e-9], 12, match="rising crossings")
    # settled at 12 ns: one deck, 12 ns long
    per, lengths, err = snap_with(amp=1e-3)
    if err or lengths != [12]:
        raise AssertionError(f"a settled ring ran {lengths} ({err})")
    close(per, 200e-12, 1e-16, "settled period")
    # still settling in 4-8 ns (about 1.3e-4, as at ss 0 C 0.735 V): 12 ns, then 16 ns passes
    per, lengths, err = snap_with(amp=3e-2)
    if err or lengths != [12, 16]:
        raise AssertionError(f"a ring settling in 4-8 ns ran {lengths} ({err})")
    # a ring that keeps drifting fails after the last length
    per, lengths, err = snap_with(ramp=3e-5)
    if not err or "not settled" not in err or lengths != list(ringnoise.SNAP_NS):
        raise AssertionError(f"a drifting ring ran {lengths} and gave {err}")


# ---------------------------------------------------------------- H2: a deck that stops
def scratch_run(tag):
    return spice.Run("gates", ["--corner", "tt", "--dir", os.path.join(WORK, tag)])


def test_ngspice_stops():
    run = scratch_run("stops")
    deck = run.path("stops.sp")
    shutil.copy(os.path.join(CASES, "stops.sp"), deck)
    raises(run.ngspice, deck, 5e-9, match="timestep too small")


def test_ngspice_short():
    run = scratch_run("short")
    deck = run.path("short.sp")
    shutil.copy(os.path.join(CASES, "short.sp"), deck)
    quiet(run.ngspice, deck, 5e-9)
    raises(run.ngspice, deck, 10e-9, match="short of")


def test_whole_deck_no_rerun():
    run = scratch_run("wd")
    calls = []

    def stopped(deck, t_stop=None):
        calls.append(deck)
        raise BenchError(f"ngspice failed on {deck} (exit 1): doAnalyses: TRAN:  Timestep too small")

    run.ngspice = stopped
    state = dict(band=10, pw=3)
    plan = dict(t_pfdrel=5e-9, t_src=1e-9, ring_ic=".ic v(x1.rp1)=0.3\n", vctl=0.35, vz=0.35)
    raises(loop.whole_deck, run, state, plan, N, match="Timestep too small")
    if len(calls) != 1:
        raise AssertionError(f"the stopped deck ran {len(calls)} times")


def test_bench_deck_stops():
    calls, err = bench_with(deck_error="doAnalyses: TRAN:  Timestep too small", tag="stops")
    if not err or "Timestep too small" not in err or len(calls) != 1:
        raise AssertionError(f"bench loop after a stopped deck: {err}, {len(calls)} deck runs")
    calls, err = agree_with(0.0, deck_error="the transient stopped at 9e-08 s, short of 1.555e-07 s")
    if not err or "short of" not in err or len(calls) != 1:
        raise AssertionError(f"bench agree after a stopped deck: {err}, {len(calls)} deck runs")


# ---------------------------------------------------------------- H3: a ring that cannot reach
def slow_ring():
    with open(os.path.join(CASES, "ring_slow.csv")) as f:
        next(f)
        return {int(b): float(v) for b, v in (line.strip().split(",") for line in f if line.strip())}


def lean_tables(tag):
    d = os.path.join(WORK, tag)
    os.makedirs(d, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "tests", "cases", "model", "lean", "tt", "blocks.csv"), d)
    return d


def test_search_unreachable_model():
    # the real model's search on a lean table every band of which runs under N f_ref at vmid: either the
    # flag or the bench's own secant in the band it ends on must fail the bench
    ring = slow_ring()
    d = lean_tables("slow")
    try:
        figs, _ = quiet(loop.search_codes, d, N, {7: ring[7]}, TABLE_VMID, lambda b: ring[b])[0]
    except BenchError as e:
        if "calibration-failure flag" not in str(e):
            raise
        return
    band = int(figs["search_band"])
    run = LeanRun(1.0)
    with patched(loop, ring_freq=lambda r, b, v, tag: ring[b] + KV * (v - TABLE_VMID)):
        b, v, f, _ = quiet(loop.choose_band, run, band, F_G, TABLE_VMID, ring[band])[0]
    raises(loop.reach_gate, b, v, f, F_G, 0.165, 0.445, {band: ring[band]}, match="not")


def test_search_flag():
    d = lean_tables("flag")
    exe = os.path.join(CASES, "fake_blumodel")
    os.environ["FAKE_SEARCH"] = os.path.join(CASES, "search_calfail.txt")
    with patched(loop, BLUMODEL=exe):
        raises(loop.search_codes, d, N, {7: 4.2e9}, TABLE_VMID, lambda b: 5e9, match="search_cal_fail = 1")
        os.environ["FAKE_SEARCH"] = os.path.join(CASES, "search_band15.txt")
        figs, _ = quiet(loop.search_codes, d, N, {7: 4.2e9}, TABLE_VMID, lambda b: 5e9)[0]
    if int(figs["search_band"]) != 15 or figs["search_cal_fail"] != 0:
        raise AssertionError(f"the stand-in's figures were misread: {figs}")


def test_reach_gate():
    f_vmid = {7: 4.2e9, 10: 5.27e9}
    quiet(loop.reach_gate, 10, 0.376, F_G * (1 + 1e-4), F_G, 0.165, 0.445, f_vmid)
    raises(loop.reach_gate, 10, 0.376, F_G * (1 + 3e-4), F_G, 0.165, 0.445, f_vmid, match="not")
    raises(loop.reach_gate, 10, 0.450, F_G, F_G, 0.165, 0.445, f_vmid, match="control window")
    raises(loop.reach_gate, 10, 0.160, F_G, F_G, 0.165, 0.445, f_vmid, match="control window")
    e = raises(loop.reach_gate, 15, 0.445, 4.6e9, F_G, 0.165, 0.445, {15: 4.3e9})
    if "no band measured reaches" not in e:
        raise AssertionError(f"band 15 short of the target is not named an end band: {e}")


def test_lean_search_unreachable():
    # lean_search_state with its decks stood in for: the stand-in model ends on band 15 with no flag (as a
    # logic that flags only an end band that cannot hold lock may), the ring's table cannot reach 5 GHz
    import characterise as ch
    import window
    ring = slow_ring()
    run = scratch_run("lss")
    os.environ["FAKE_SEARCH"] = os.path.join(CASES, "search_band15.txt")
    stand = dict(pump_table=lambda r, t: (np.linspace(0, VDD, 5), [], TABLE_VMID, None, 944.0, None),
                 filter_values=lambda r: (12.5e3, 5.5e-12, 1.1e-13, None),
                 detector_prerun=lambda r, b, v, f: {"theta0": 1.0},
                 divider_measure_replay=lambda r, b, v, pre: {},
                 divider_from=lambda dm, pre, th: {"div_first_edges": 29, "div_first_extra_s": 5.6e-11,
                                                   "div_delay_s": 5.6e-11},
                 write_blocks=lambda d, kv: None)
    with patched(ch, **stand), patched(window, window_from=lambda v, c: (0.165, 0.445)), \
            patched(loop, BLUMODEL=os.path.join(CASES, "fake_blumodel"),
                    ring_freq=lambda r, b, v, tag: ring[b] + KV * (v - TABLE_VMID)):
        raises(loop.lean_search_state, run, N, match="no band measured reaches")
        # the same with a ring that reaches: the stand-ins are sound
        with patched(loop, ring_freq=lambda r, b, v, tag: ring[b] + 1.25e9 + KV * (v - TABLE_VMID)):
            st, _ = quiet(loop.lean_search_state, run, N)
        if not (0.165 <= st["vctl"] <= 0.445 and abs(st["f"] / F_G - 1) < loop.REACH_TOL):
            raise AssertionError(f"the reachable ring gave {st['f']:.4g} Hz at {st['vctl']:.3f} V")


# ---------------------------------------------------------------- power by block
def ammeter_currents(drop=(), leak=0.0):
    """Functions of t for each ammeter of loop.POWER_VECS and i(vdd), with unequal known averages over the
    locked window: ammeter k carries (k + 1) * 23 uA, a reference-rate ripple (whole cycles in the window)
    and, before the window only, a pulse of 1 mA; i(vdd) is minus their sum less `leak` amps that no
    ammeter carries. Vectors named in `drop` are left out of the raw file. Returns ({vector: fn}, the
    expected {cell: mW}, the expected whole supply's mW)."""
    t0 = loop.T_SETTLE
    avg = {v: (k + 1) * 23e-6 for k, v in enumerate(loop.POWER_VECS)}

    def current(a):
        return lambda t: a + 0.4 * a * np.sin(2 * np.pi * t / loop.T_REF) + np.where(t < t0 - 1e-9, 1e-3, 0.0)

    every = {v: current(a) for v, a in avg.items()}
    fns = {v: fn for v, fn in every.items() if v not in drop}
    fns["i(vdd)"] = lambda t: -sum(fn(t) for fn in every.values()) - leak
    want = {cell: sum(avg[f"i(v.x1.{a})"] for a in ams) * VDD * 1e3 for cell, ams in loop.POWER_BLOCKS}
    return fns, want, (sum(avg.values()) + leak) * VDD * 1e3


def power_raw(name, drop=(), leak=0.0):
    """A raw file of the whole deck over the bench's whole run (its start on its aim) with the supply
    currents of ammeter_currents; returns (path, expected {cell: mW}, expected total mW)."""
    fns, want, total = ammeter_currents(drop, leak)
    path = os.path.join(WORK, name)
    t_stop = loop.T_SETTLE + loop.T_WINDOW + 0.5e-9
    fns.update({"v(div_out)": lambda t: 0 * t, "v(x1.r2)": lambda t: 0 * t, "v(x1.upg)": lambda t: 0 * t,
                "v(x1.dng)": lambda t: 0 * t})
    synthetic_start(path, 5e-4, 25e-12, t_stop=t_stop, extra=fns)
    return path, want, total


def metered(tag, edit=None):
    """The three levels as bench loop's final deck takes them (loop.metered_levels), from a copy of blocks/
    with edit = (level, old text, new text) applied; returns the metered folder."""
    d = os.path.join(WORK, tag)
    shutil.copytree(os.path.join(ROOT, "blocks"), os.path.join(d, "blocks"))
    if edit:
        p = os.path.join(d, "blocks", edit[0] + ".sp")
        text = open(p).read()
        if edit[1] not in text:
            raise AssertionError(f"{edit[0]}.sp has no {edit[1]!r}")
        open(p, "w").write(text.replace(edit[1], edit[2], 1))
    run = FakeRun()
    run.levels, run.path = os.path.join(d, "blocks"), lambda name: os.path.join(d, name)
    return loop.metered_levels(run)


# each ammeter's figure, as the power figures are named (the reference divide-by-2 is rdiv2; the divider's
# own tap inverters and output buffer are divio)
AMMETER_CELL = {"vam_ring": "ring", "xdet.vam_s": "sampler", "xdet.vam_p": "pulser", "xdet.vam_g": "gmcell",
                "xdiv.vam_d2": "div2", "xdiv.vam_c0": "div23", "xdiv.vam_c1": "div23", "xdiv.vam_c2": "div23",
                "xdiv.vam_c3": "div23", "xdiv.vam_io": "divio", "vam_r2": "rdiv2", "vam_pfd": "pfd",
                "vam_dzd": "dzd", "vam_cp": "cp", "vam_bias": "bias", "vam_buf": "outbuf"}


def test_power_ammeters_in_decks():
    # the metered levels from blocks/: every supply connection is an ammeter from vdd or a level with its
    # own; each leaf instance's ammeter is its block's in loop.POWER_BLOCKS; the rest of each file is as
    # in blocks/ once the ammeters are taken out and vdd_* read as vdd
    owner = {a: cell for cell, ams in loop.POWER_BLOCKS for a in ams}
    if owner != AMMETER_CELL:
        raise AssertionError(f"loop.POWER_BLOCKS gives {owner}")
    d = metered("met")
    prefix = {"blusampler": "", "detector": "xdet.", "divider": "xdiv."}
    for lv, pre in prefix.items():
        src = open(os.path.join(ROOT, "blocks", lv + ".sp")).read().replace("\n+", " ")
        lines = open(os.path.join(d, lv + ".sp")).read().splitlines()
        if not lines[0].startswith("* Generated by benches/loop.py"):
            raise AssertionError(f"{lv}: no generator line")
        feeds, back = {}, []
        for line in lines[1:]:
            tok = line.split(" $")[0].split()
            if tok and tok[0].lower().startswith("vam_"):
                if tok[1] != "vdd" or tok[3] != "0" or tok[2] in feeds:
                    raise AssertionError(f"{lv}: {line}")
                feeds[tok[2]] = pre + tok[0].lower()
                continue
            if line.startswith("* ammeters"):
                continue
            if tok and tok[0][0] not in "*." and "vdd" in tok[1:] and tok[-1] not in ("detector", "divider"):
                raise AssertionError(f"{lv}: {tok[0]} is on vdd with no ammeter")
            nets = {t for t in tok[1:] if t in feeds}
            if len(nets) > 1:
                raise AssertionError(f"{lv}: {tok[0]} on two ammeters")
            if nets:
                am = feeds[nets.pop()]
                want = "divio" if tok[0][0] in "Nn" else ("rdiv2" if (lv, tok[0]) == ("blusampler", "Xr2")
                                                          else tok[-1])
                if AMMETER_CELL.get(am) != want:
                    raise AssertionError(f"{lv}: {tok[0]} ({want}) is on {am}")
            for net in feeds:
                line = line.replace(net, "vdd")
            back.append(line)
        if back != src.splitlines():
            raise AssertionError(f"{lv}: the metered copy differs from blocks/ beyond its ammeters")
    # an element on vdd that is no leaf and no device, or a leaf block on vdd with no figure, fails
    raises(metered, "met_v", ("divider", "Cdum ckd vss", "Vx vdd ckx 0\nCdum ckd vss"), match="Vx is on vdd")
    raises(metered, "met_x", ("blusampler", "Xbuf vdd", "Xbuf2 vdd vss rp3 rn3 o2 outbuf\nXbuf vdd"),
           match="not the bench's")


def test_power_known():
    path, want, total = power_raw("power.raw")
    run = FakeRun()
    got_total, got = loop.measure_power(run, path, loop.T_SETTLE, loop.T_SETTLE + loop.T_WINDOW)
    close(got_total, total, 1e-5 * total, "power_mw")
    if list(got) != [c for c, _ in loop.POWER_BLOCKS]:
        raise AssertionError(f"blocks {list(got)}")
    for cell in want:
        close(got[cell], want[cell], 1e-5 * want[cell], f"power_{cell}_mw")
    # the four 2/3 cells are summed: 6 + 7 + 8 + 9 units of 23 uA
    close(got["div23"], 30 * 23e-6 * VDD * 1e3, 1e-8, "power_div23_mw")
    close(loop.power_gate(got, got_total), total, 1e-5 * total, "power_blocks_sum_mw")


def test_power_bench():
    path, want, total = power_raw("power_bench.raw")
    out = []
    calls, err = bench_with(raw=path, tag="power", out=out)
    if err:
        raise AssertionError(f"bench loop on the synthetic deck failed: {err}")
    figs = out[0]
    close(figs["power_mw"], total, 1e-3, "power_mw printed")
    for cell in want:
        close(figs[f"power_{cell}_mw"], want[cell], 1e-4, f"power_{cell}_mw printed")
    close(figs["power_blocks_sum_mw"], total, 1e-4, "power_blocks_sum_mw printed")
    if "power_lpf_mw" in figs or "power_div2_mw" not in figs or "power_rdiv2_mw" not in figs:
        raise AssertionError(f"power figures: {sorted(k for k in figs if k.startswith('power'))}")
    if "start_fast_ppm" not in figs or "tie_pp_ps" not in figs:
        raise AssertionError("the synthetic deck did not reach the bench's other figures")


def test_power_missing():
    path, _, _ = power_raw("power_nodiv23.raw", drop=["i(v.x1.xdiv.vam_c2)"])
    calls, err = bench_with(raw=path, tag="power_missing")
    if not err or "missing vector" not in err or "vam_c2" not in err:
        raise AssertionError(f"bench loop with an ammeter's vector missing: {err}")
    raises(loop.measure_power, FakeRun(), path, loop.T_SETTLE, loop.T_SETTLE + loop.T_WINDOW, match="vam_c2")
    raises(loop.block_powers, {v: 1e-5 for v in loop.POWER_VECS if v != "i(v.x1.vam_bias)"}, VDD,
           match="vam_bias")
    # a window past the run's end
    path, _, _ = power_raw("power_ok.raw")
    raises(loop.measure_power, FakeRun(), path, loop.T_SETTLE, 200e-9, match="outside the run")


def test_power_gate():
    blocks = {"ring": 0.6, "cp": 0.03, "outbuf": 0.1}
    quiet(loop.power_gate, blocks, 0.73 * 1.009)
    quiet(loop.power_gate, blocks, 0.73 * 0.991)
    raises(loop.power_gate, blocks, 0.73 * 1.02, match="missing its ammeter")
    raises(loop.power_gate, blocks, 0.73 * 0.98, match="missing its ammeter")
    raises(loop.power_gate, blocks, float("nan"), match="missing its ammeter")
    raises(loop.power_gate, blocks, -0.73, match="missing its ammeter")
    # a supply current that no ammeter carries (3 % of the whole) fails the bench after its figures
    path, want, total = power_raw("power_leak.raw", leak=0.03 * sum((k + 1) * 23e-6 for k in range(16)))
    out = []
    calls, err = bench_with(raw=path, tag="power_leak", out=out)
    if not err or "missing its ammeter" not in err:
        raise AssertionError(f"bench loop with 3 % of the supply outside the ammeters: {err}")
    if "power_blocks_sum_mw" not in out[0]:
        raise AssertionError("the power figures were not printed before the gate")


TESTS = [
    ("H1 start measured on a synthetic deck: 5e-4 fast with a vctl bump, 25 ps; slow, hold before",
     test_measure_start_known),
    ("H1 start measurement: missing hold edge, missing raw, too few edges fail", test_measure_start_garbled),
    ("H1 start gate: inside passes, outside either side fails, nan fails", test_start_gate),
    ("H1 bench loop fails on a whole-deck start 3e-4 fast or 31 ps off", test_bench_start_gate),
    ("H1 start_plan fails when the lean run misses after its correction", test_start_plan_gate),
    ("H1 the ring snapshot aims vctl once settled, keeps a snapshot for a small move, fails unsettled",
     test_snapshot_aim),
    ("H1 agree fails on a start check outside 2e-5, before its deck", test_agree_start_gate),
    ("agree's check run stops 0.5 ns after its last hold edge, on a whole 10 ps", test_agree_check_length),
    ("ringnoise's snapshot: 12 ns when settled, longer while it drifts, fails after the last length",
     test_ring_snapshot_length),
    ("H2 a deck with timestep too small fails Run.ngspice", test_ngspice_stops),
    ("H2 a deck that ends short of tstop fails Run.ngspice", test_ngspice_short),
    ("H2 whole_deck runs a stopped deck once and fails", test_whole_deck_no_rerun),
    ("H2 bench loop and agree fail on a stopped deck, no rerun", test_bench_deck_stops),
    ("H3 the model's search on a ring that cannot reach fails the bench", test_search_unreachable_model),
    ("H3 search_cal_fail = 1 as blumodel prints it fails the bench", test_search_flag),
    ("H3 reach gate: off target or outside the window fails", test_reach_gate),
    ("H3 lean_search_state fails on an unreachable ring with no flag", test_lean_search_unreachable),
    ("power by block: the metered levels put every supply behind its block's ammeter, and change nothing else",
     test_power_ammeters_in_decks),
    ("power by block: unequal known currents, window, div23 summed", test_power_known),
    ("power by block: bench loop prints each block and the sum", test_power_bench),
    ("power by block: a missing ammeter vector or a window past the run fails", test_power_missing),
    ("power by block: sum gate inside 1 % passes, outside either side, nan, negative fail", test_power_gate),
]


def main():
    passed = failed = 0
    for name, fn in TESTS:
        try:
            fn()
            print(f"PASS {name}")
            passed += 1
        except Exception as e:  # noqa: BLE001  (any failure of a case is a listed miss)
            print(f"FAIL {name}: {e}")
            traceback.print_exc(limit=3, file=sys.stdout)
            failed += 1
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
