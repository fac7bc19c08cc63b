#!/usr/bin/env python3
"""Bench buffer: the clock's duty at the spine's input over mismatch (specification: duty_lo_pct,
duty_hi_pct; architecture sections 3, 8 and 9).

Runs the plain deck benches/buffer.sp once, in the run folder with the corner's header and the cells
(ring, outbuf, sampler) as header.spice and cells.spice, and reads the lines it echoes: the band and vctl
it found for 4.5 GHz, the nominal duty, one duty a seed (each seed's ring retuned to 4.5 GHz by one vctl
step, more where it lands over 0.4 % off), the nominal duty again, the run's length in time points, and
two probe devices (in a circuit of their own after the transient). It prints ngspice's CPU time.
Before the run it checks the deck's mismatch list against the netlist: every transistor of ring and
outbuf once, with sigma = sigvt/sqrt(nfin*m). The run fails on any ngspice error, a missing or garbled
line, a ring more than 1 % off 4.5 GHz in any segment, a nominal duty that does not repeat within 0.05 % after the
seeds (the settling between segments), or a probe whose threshold does not move by sigvt within 10 %.

Figures: duty_lo_pct = min(least sample, mean - 3 sigma), duty_hi_pct = max(greatest sample, mean +
3 sigma) (sigma with n - 1), duty_mean_pct, duty_sigma_pct, duty_min_pct, duty_max_pct,
duty_nominal_pct, seeds, sigvt_mv, band, vctl_v, freq_ghz, kv_ghz_v, freq_min_ghz and freq_max_ghz (over
the seeds), buffer_power_mw, probe_n_mv, probe_p_mv,
runtime_s. Each sample is printed as a text line.

Run by hand: python3 benches/buffer.py --corner tt --dir build/runs/buffer-tt
"""
import math
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import ROOT, BenchError, Run, figure, main  # noqa: E402

DECK = os.path.join(ROOT, "benches", "buffer.sp")
CELLS = ["ring", "outbuf", "sampler"]
MISMATCH_CELLS = {"ring": "xring", "outbuf": "xbuf"}
FREQ_TOL = 0.01        # the bench's own aim: the nominal ring within 1 % of ftarget
REPEAT_TOL = 0.05      # %: the nominal duty after the seeds against before them
PROBE_TOL = 0.10       # a probe's threshold shift within 10 % of sigvt
BAD = re.compile(r"\berror\b|aborted|timestep too small|no such vector|no convergence|"
                 r"breakpoint in the past|cannot|failed", re.I)
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def stats(samples):
    """(mean, sigma, lo, hi) of the duty samples in %: sigma with n - 1, lo = min(least sample,
    mean - 3 sigma), hi = max(greatest sample, mean + 3 sigma)."""
    n = len(samples)
    if n < 2:
        raise BenchError(f"{n} duty sample(s): no sigma")
    mean = sum(samples) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in samples) / (n - 1))
    return mean, sigma, min(min(samples), mean - 3 * sigma), max(max(samples), mean + 3 * sigma)


def deck_mismatch(text):
    """The deck's mismatch list: {instance path: fins}, from its 'let s = ...sigvt/sqrt(F)' lines, each
    followed by 'foreach d NAMES'. A name listed twice fails."""
    out = {}
    fins = None
    for line in text.splitlines():
        m = re.match(r"\s*let s = \w+\*sigvt/sqrt\((\d+)\)\s*$", line)
        if m:
            fins = int(m.group(1))
            continue
        m = re.match(r"\s*foreach d (.+)$", line)
        if m:
            if fins is None:
                raise BenchError(f"deck: a mismatch group without its sigma line: {line.strip()}")
            for name in m.group(1).split():
                if name in out:
                    raise BenchError(f"deck: {name} is listed twice in the mismatch list")
                out[name] = fins
            fins = None
    return out


def netlist_devices(text, cell, prefix):
    """{prefix.device: nfin*m} for every transistor (N line) of .subckt cell in a netlist's text."""
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"netlist: no .subckt {cell}")
    out = {}
    for line in body.group(1).splitlines()[1:]:
        tok = line.split(";")[0].split("$")[0].split()
        if not tok or tok[0][0] not in "Nn":
            continue
        par = dict(t.lower().split("=", 1) for t in tok[5:] if "=" in t)
        if "nfin" not in par:
            raise BenchError(f"{cell}: {tok[0]} has no nfin")
        out[f"{prefix}.{tok[0].lower()}"] = int(float(par["nfin"])) * int(float(par.get("m", "1")))
    return out


def check_mismatch_list(deck_text, netlist_text):
    """Every transistor of ring and outbuf once in the deck's list, at its own nfin*m."""
    listed = deck_mismatch(deck_text)
    want = {}
    for cell, prefix in MISMATCH_CELLS.items():
        want.update(netlist_devices(netlist_text, cell, prefix))
    missing = sorted(set(want) - set(listed))
    extra = sorted(set(listed) - set(want))
    wrong = sorted(k for k in set(want) & set(listed) if want[k] != listed[k])
    if missing or extra or wrong:
        raise BenchError("the deck's mismatch list does not match the netlist: "
                         + "; ".join(x for x in (f"missing {missing}" if missing else "",
                                                 f"not in the netlist {extra}" if extra else "",
                                                 "wrong fins " + ", ".join(f"{k} {listed[k]} (netlist {want[k]})"
                                                                           for k in wrong) if wrong else "")
                                     if x))
    return len(want)


def parse_log(text):
    """The deck's echoed lines as a dict; any error line, a missing or garbled line, or a sample out of
    order fails."""
    bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
    if bad:
        raise BenchError("ngspice: " + "; ".join(bad[:3]))
    r = {"samples": [], "probes": {}, "search": [], "secant": []}
    pats = {
        "setup": rf"^setup sigvt {NUM} seeds {NUM} cycles {NUM} ftarget {NUM} tmax {NUM} mring {NUM} mbuf {NUM}$",
        "search": rf"^search band {NUM} vctl {NUM} freq {NUM}$",
        "secant": rf"^secant band {NUM} vctl {NUM} freq {NUM}$",
        "chosen": rf"^chosen band {NUM} vctl {NUM} freq {NUM} kv {NUM}$",
        "nominal": rf"^nominal duty_pct {NUM} freq {NUM} buffer_power_mw {NUM} vctl {NUM}$",
        "sample": rf"^sample {NUM} seed {NUM} duty_pct {NUM} freq {NUM} vctl {NUM} steps {NUM}$",
        "repeat": rf"^repeat duty_pct {NUM} freq {NUM} vctl {NUM}$",
        "done": rf"^done segments {NUM} time {NUM} points {NUM}$",
        "probe": rf"^probe (\w+) nfin {NUM} delvtrand_v {NUM} gate_shift_mv {NUM}$",
    }
    for line in text.splitlines():
        line = line.strip()
        key = next((k for k in pats if line.startswith(k + " ")), None)
        if key is None:
            continue
        m = re.match(pats[key], line)
        if not m:
            raise BenchError(f"garbled line: {line!r}")
        g = m.groups()
        if key == "probe":
            r["probes"][g[0]] = (float(g[2]), float(g[3]))
        elif key in ("search", "secant"):
            r[key].append(tuple(float(x) for x in g))
        elif key == "sample":
            if float(g[0]) != len(r["samples"]) + 1 or float(g[1]) != float(g[0]):
                raise BenchError(f"sample out of order: {line!r}")
            r["samples"].append((int(float(g[1])), float(g[2]), float(g[3]), float(g[4]), int(float(g[5]))))
        else:
            if key in r:
                raise BenchError(f"line {key!r} twice")
            r[key] = tuple(float(x) for x in g)
    for key in ("setup", "chosen", "nominal", "repeat", "done"):
        if key not in r:
            raise BenchError(f"no {key!r} line: the deck stopped early")
    sigvt, nseeds, ncyc, ftarget, tmax, mring, mbuf = r["setup"]
    if len(r["samples"]) != int(nseeds):
        raise BenchError(f"{len(r['samples'])} samples, not {int(nseeds)}")
    if (mring, mbuf) != (1.0, 1.0):
        raise BenchError(f"mismatch weights ring {mring:g}, buffer {mbuf:g}: both must be 1")
    if sorted(r["probes"]) != ["nmos_rvt", "pmos_slvt"]:
        raise BenchError(f"probe lines: {sorted(r['probes'])}")
    return r


def check(r):
    """The bench's own aims: the ring at ftarget, the repeat of the nominal duty, the probes."""
    sigvt, _, _, ftarget = r["setup"][:4]
    segs = [("secant", r["chosen"][2]), ("nominal segment", r["nominal"][1]),
            ("repeated nominal segment", r["repeat"][1])]
    segs += [(f"seed {seed}", f) for seed, _, f, _, _ in r["samples"]]
    for what, f in segs:
        if abs(f / ftarget - 1) > FREQ_TOL:
            raise BenchError(f"{what}: the ring runs {f / 1e9:.4f} GHz, more than {100 * FREQ_TOL:g} % "
                             f"off {ftarget / 1e9:g} GHz")
    d = r["repeat"][0] - r["nominal"][0]
    if abs(d) > REPEAT_TOL:
        raise BenchError(f"the nominal duty moved by {d:+.3f} % across the seeds: not settled")
    for name, (dvt, shift) in r["probes"].items():
        if abs(dvt - sigvt) > 1e-12 or abs(shift / (1000 * sigvt) - 1) > PROBE_TOL:
            raise BenchError(f"probe {name}: delvtrand {dvt:g} V moved the gate by {shift:g} mV")


def bench():
    run = Run("buffer", cells=CELLS)
    for src, name in ((run.header, "header.spice"), (run.netlist, "cells.spice")):
        dst = run.path(name)
        if not os.path.exists(dst) or not os.path.samefile(src, dst):
            shutil.copyfile(src, dst)
    deck_text = open(DECK).read()
    ndev = check_mismatch_list(deck_text, open(run.netlist).read())
    print(f"# buffer: {run.corner}, {ndev} transistors of ring and outbuf get offsets", flush=True)
    log = run.path("buffer.log")
    env = dict(os.environ, SPICE_USERINIT_DIR=run.dir)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", DECK], cwd=run.dir, env=env, stdout=lf,
                            stderr=subprocess.STDOUT).returncode
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# buffer: ngspice took {cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime:.1f} s of CPU",
          flush=True)
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} (log {log})")
    r = parse_log(open(log, errors="replace").read())
    for band, vctl, f in r["search"]:
        print(f"search: band {band:.0f} at vctl {vctl:.4f} V runs {f / 1e9:.4f} GHz")
    for band, vctl, f in r["secant"]:
        print(f"secant: band {band:.0f} at vctl {vctl:.4f} V runs {f / 1e9:.4f} GHz")
    nseg, tend, npts = r["done"]
    print(f"# buffer: {nseg:.0f} segments, {tend * 1e9:.1f} ns, {npts:.0f} time points", flush=True)
    for seed, duty, f, v, n in r["samples"]:
        print(f"sample: seed {seed} duty {duty:.3f} % at {f / 1e9:.4f} GHz, vctl {v:.4f} V after {n} step(s)")
    check(r)
    duties = [d for _, d, _, _, _ in r["samples"]]
    mean, sigma, lo, hi = stats(duties)
    figure("seeds", len(duties), "%d")
    figure("sigvt_mv", 1000 * r["setup"][0], "%.3g")
    figure("band", r["chosen"][0], "%d")
    figure("vctl_v", r["chosen"][1], "%.4f")
    figure("freq_ghz", r["nominal"][1] / 1e9, "%.4f")
    figure("kv_ghz_v", r["chosen"][3] / 1e9, "%.3f")
    fs = [f for _, _, f, _, _ in r["samples"]]
    figure("freq_min_ghz", min(fs) / 1e9, "%.4f")
    figure("freq_max_ghz", max(fs) / 1e9, "%.4f")
    figure("duty_nominal_pct", r["nominal"][0], "%.3f")
    figure("duty_mean_pct", mean, "%.3f")
    figure("duty_sigma_pct", sigma, "%.3f")
    figure("duty_min_pct", min(duties), "%.3f")
    figure("duty_max_pct", max(duties), "%.3f")
    figure("duty_lo_pct", lo, "%.3f")
    figure("duty_hi_pct", hi, "%.3f")
    figure("buffer_power_mw", r["nominal"][2], "%.4f")
    figure("probe_n_mv", r["probes"]["nmos_rvt"][1], "%.2f")
    figure("probe_p_mv", r["probes"]["pmos_slvt"][1], "%.2f")
    figure("runtime_s", run.runtime(), "%.1f")


if __name__ == "__main__":
    main(bench)
