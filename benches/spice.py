"""Shared plumbing of the command benches: where a run's header and cells come from, how ngspice is run,
and how the C++ measurement tool meas/blumeas is called.

Under signoff a bench reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR. Run by hand it takes
--corner (and --temp, --at NAME=VALUE) and writes the same header with benches/header.py, and the netlist from blocks/ (or
behav/ with --behav, the behavioural blocks used while the loop was first closed).
"""
import argparse
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import header as _header  # noqa: E402

LEAVES = ["ring", "sampler", "pulser", "gmcell", "lpf", "div2", "rdiv2", "div23", "pfd", "dzd", "cp", "bias", "outbuf"]
BLUMEAS = os.path.join(ROOT, "meas", "blumeas")


class BenchError(RuntimeError):
    """A simulation or a measurement that failed: the bench exits non-zero."""


class Run:
    """One bench run: its folder, header, netlist and corner facts."""

    def __init__(self, name, argv=None, cells=LEAVES):
        self.t0 = time.time()
        self.name = name
        if os.environ.get("SIGNOFF_HEADER"):
            self.dir = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.behav = False
            self.levels = os.path.join(ROOT, "blocks")
        else:
            ap = argparse.ArgumentParser(prog=name)
            ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
            ap.add_argument("--temp", type=float, default=None)
            ap.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                            help="temp, vdd or a corner parameter, as signoff sim --at (one value each)")
            ap.add_argument("--dir", default=None)
            ap.add_argument("--behav", action="store_true", help="behavioural leaf blocks from behav/")
            ap.add_argument("--swap", default="",
                            help="with --behav: comma-separated leaves taken from blocks/ (transistors)")
            ap.add_argument("--levels", default=os.path.join(ROOT, "blocks"),
                            help="folder of detector.sp, divider.sp and blusampler.sp")
            a = ap.parse_args(argv)
            self.levels = a.levels
            self.corner = a.corner
            self.behav = a.behav
            at = _header.parse_at(a.at)
            c = _header.conditions(a.corner, a.temp, at)
            self.vdd = c["vdd"]
            self.temp = c["temp"]
            self.dir = os.path.abspath(a.dir or f"/tmp/blusampler-{name}-{a.corner}")
            os.makedirs(self.dir, exist_ok=True)
            self.header = os.path.join(self.dir, "header.spice")
            with open(self.header, "w") as f:
                f.write(_header.header(a.corner, a.temp, at))
            self.netlist = os.path.join(self.dir, "cells.spice")
            swap = [c for c in a.swap.split(",") if c]
            for c in swap:
                if c not in LEAVES:
                    raise SystemExit(f"{name}: --swap names {c!r}, which is no leaf block")
            with open(self.netlist, "w") as f:
                if a.behav:
                    f.write(open(os.path.join(ROOT, "behav", "digital.inc")).read())
                for c in cells:
                    src = "behav" if a.behav and c not in swap else "blocks"
                    f.write(open(os.path.join(ROOT, src, c + ".sp")).read() + "\n")
        os.makedirs(self.dir, exist_ok=True)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            f.write(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")

    def path(self, name):
        return os.path.join(self.dir, name)

    def deck(self, name, body, levels=(), levels_dir=None):
        """Write a deck that includes the header, the cells and the named levels above them (detector,
        divider, blusampler; from levels_dir where given), then body; return its path."""
        p = self.path(name + ".sp")
        with open(p, "w") as f:
            f.write(f"* {self.name}: {name} ({self.corner}, {self.temp:g} C)\n")
            f.write(f".include {self.header}\n.include {self.netlist}\n")
            for lv in levels:
                f.write(f".include {os.path.join(levels_dir or self.levels, lv + '.sp')}\n")
            f.write(body.rstrip() + "\n.end\n")
        return p

    def ngspice(self, deck, tstop=None):
        """Run one deck in batch mode with one thread; return the raw file. Any error, an aborted
        analysis, or a transient that stops short of tstop fails the bench. A 'singular matrix' warning,
        or gmin stepping that fails before source stepping completes the operating point (dynamic TSPC
        nodes at the operating point), is not an error: the analysis then runs to its end."""
        base = deck[:-3]
        raw, log = base + ".raw", base + ".log"
        for p in (raw, log):
            if os.path.exists(p):
                os.remove(p)
        env = dict(os.environ, SPICE_USERINIT_DIR=self.dir)
        with open(log, "w") as lf:
            rc = subprocess.run(["ngspice", "-b", deck, "-r", raw], cwd=self.dir, env=env,
                                stdout=lf, stderr=subprocess.STDOUT).returncode
        text = open(log, errors="replace").read()
        bad = [l for l in text.splitlines()
               if re.search(r"\berror\b|aborted|timestep too small|no such vector|"
                         r"source stepping failed|no convergence",
                            l, re.I) and "errors found" not in l.lower()]
        if rc != 0 or bad or not os.path.exists(raw) or os.path.getsize(raw) == 0:
            raise BenchError(f"ngspice failed on {deck} (exit {rc}): " + "; ".join(bad[:3]) + f" (log {log})")
        if tstop is not None:
            t_last = self.blumeas("span", raw)[0]["t_last"]
            if t_last < tstop * (1 - 1e-9):
                raise BenchError(f"{deck}: the transient stopped at {t_last:.4g} s, short of {tstop:.4g} s")
        return raw

    def blumeas(self, *args):
        """Run meas/blumeas; return its output lines, parsed into a dict where they are 'name = value'."""
        if not os.access(BLUMEAS, os.X_OK):
            raise BenchError(f"{BLUMEAS} is not built (make -C meas)")
        r = subprocess.run([BLUMEAS] + [str(a) for a in args], capture_output=True, text=True)
        if r.returncode != 0:
            raise BenchError(f"blumeas {' '.join(map(str, args))}: {r.stderr.strip()}")
        out = {}
        for line in r.stdout.splitlines():
            if "=" in line:
                k, v = line.split("=", 1)
                out[k.strip()] = float(v)
        return out, r.stdout.splitlines()

    def edges(self, raw, vec, level, sense="rise", t0=None, t1=None):
        args = ["edges", raw, vec, level, sense] + ([t0, t1] if t0 is not None else [])
        return [float(x) for x in self.blumeas(*args)[1]]

    def runtime(self):
        return time.time() - self.t0


def op_run(deck, work, raw, logf, bad_re, marker, who):
    """A deck's operating-point run in work (SPICE_USERINIT_DIR there): it fails unless ngspice exits 0, logs
    no line that bad_re matches, echoes marker and writes raw."""
    if os.path.exists(raw):
        os.remove(raw)
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=work, env=dict(os.environ, SPICE_USERINIT_DIR=work),
                            stdout=lf, stderr=subprocess.STDOUT).returncode
    text = open(logf, errors="replace").read()
    bad = [l.strip() for l in text.splitlines() if bad_re.search(l)]
    if rc != 0 or bad or marker not in text.split() or not os.path.exists(raw):
        raise BenchError(f"{who}: operating point run failed (exit {rc}): " + "; ".join(bad[:3]) + f" (log {logf})")


def first_point(run, raw, who):
    """Every circuit node's voltage at a raw file's first point (t = 0), the devices' inner nodes (named
    n.INST#NODE) left out: (names, values)."""
    names = [v for v in " ".join(run.blumeas("vectors", raw)[1]).split()
             if v.startswith("v(") and "#" not in v and not v.startswith("v(n.")]
    values = []
    for i in range(0, len(names), 60):
        first = run.blumeas("table", raw, *names[i:i + 60])[1][0].split()
        if len(first) != len(names[i:i + 60]) + 1 or float(first[0]) != 0.0:
            raise BenchError(f"{who}: operating point table {first[:3]}...")
        values += [float(x) for x in first[1:]]
    return names, values


def nodeset_text(names, values, who, title, skip=()):
    """A .nodeset of the nodes given, but those in skip and the devices' inner nodes, under a title line."""
    items = [f"{n}={v:.9e}" for n, v in zip(names, values)
             if n not in skip and "#" not in n and not n.startswith("v(n.")]
    if len(items) < 20:
        raise BenchError(f"{who}: the operating point has {len(items)} nodes")
    return f"* {title}\n.nodeset " + "\n+ ".join(" ".join(items[i:i + 4]) for i in range(0, len(items), 4)) + "\n"


def figure(name, value, fmt="%.6g"):
    """Print one figure as signoff reads it."""
    print(f"{name} = {fmt % value}", flush=True)


def main(bench):
    """Run bench(); any BenchError or other failure exits non-zero with its message."""
    try:
        bench()
    except BenchError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)
