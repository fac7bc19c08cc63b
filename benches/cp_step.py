#!/usr/bin/env python3
"""vctl and z after one passed pulse of the frequency loop's pump, from the plain deck benches/cp_step.sp, for
the model's agreement test (design review H11).

The deck runs once at level vc (one ngspice): an up and a dn pulse of each set width (35, 50, 120 ps) into
the real filter. Its log is read strictly: a missing, garbled, repeated or extra line, a failed measure
(-1, which the deck prints for every value of a pulse where one failed), a setup line off vc or an error line fails. The rows go into a CSV (header ROW_HEAD), one a pulse:
its sign, its width at the pump's input, the time t0 of the first read, its rise and fall there, vctl
and z at t0 (0.1 ns before the pulse's set start) and their steps from there
at 0.2, 1 and 6 ns after its fall.

By hand: python3 benches/cp_step.py --corner tt --dir DIR --vc V --out FILE
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches", "cp_step.sp")
WIDTHS = ("35p", "50p", "120p")
BAD = re.compile(r"\berror\b|aborted|timestep too small|no such vector|no convergence|not available|"
                 r"source stepping failed|failed!", re.I)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETUP = re.compile(rf"^cpsetup ({NUM})\s*$")
STEP = re.compile(rf"^cpstep ({NUM}) (\d+)p((?: {NUM}){{11}})\s*$")
ROW_HEAD = "side,width_s,t0_s,t_rise_s,t_fall_s,v0_v,z0_v,dv02_v,dz02_v,dv1_v,dz1_v,dv6_v,dz6_v"


def parse(text, vc):
    """The deck's log: rows (side, width_s, t0, t_rise, t_fall, v0, z0, dv02, dz02, dv1, dz1, dv6, dz6) in the order
    up 35, dn 35, up 50, dn 50, up 120, dn 120."""
    bad = [l.strip() for l in text.splitlines() if BAD.search(l)]
    if bad:
        raise BenchError("cp_step: " + "; ".join(bad[:3]))
    setup, rows, done = None, [], False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("cpsetup"):
            m = SETUP.match(line)
            if not m or setup is not None:
                raise BenchError(f"cp_step: setup line {line!r}")
            setup = float(m.group(1))
        elif line.startswith("cpstep"):
            m = STEP.match(line)
            if not m:
                raise BenchError(f"cp_step: garbled line {line!r}")
            vals = [float(x) for x in m.group(3).split()]
            if -1.0 in vals:
                raise BenchError(f"cp_step: a measure failed: {line!r}")
            rows.append((int(float(m.group(1))), int(m.group(2)), vals))
        elif line.startswith("cpdone"):
            if line != "cpdone" or done:
                raise BenchError(f"cp_step: end line {line!r}")
            done = True
        elif line.startswith("cp"):
            raise BenchError(f"cp_step: unparsed line {line!r}")
    if setup is None or not done:
        raise BenchError("cp_step: no setup or end line (the deck did not finish)")
    if abs(setup - vc) > 1e-6:
        raise BenchError(f"cp_step: the deck ran vc = {setup}, the run set {vc}")
    want = [(s, int(w[:-1])) for w in WIDTHS for s in (1, -1)]
    if [(s, w) for s, w, _ in rows] != want:
        raise BenchError(f"cp_step: pulses {[(s, w) for s, w, _ in rows]}, expected {want}")
    out = []
    for s, w, v in rows:
        tr, tf = v[1], v[2]
        if not tf > tr:
            raise BenchError(f"cp_step: pulse {s:+d} {w} ps falls at {tf} before its rise {tr}")
        out.append((s, tf - tr) + tuple(v))
    return out


def main():
    argv = sys.argv[1:]
    opts = {}
    for k in ("--vc", "--out"):
        if k not in argv:
            raise BenchError(f"cp_step: {k} is required")
        i = argv.index(k)
        opts[k] = argv[i + 1]
        del argv[i:i + 2]
    vc = round(float(opts["--vc"]), 6)
    run = spice.Run("cp_step", argv, cells=["cp", "lpf", "bias"])
    with open(run.path("cp_run.spice"), "w") as f:
        f.write("* this run's vctl level (benches/cp_step.py)\n")
        f.write(f".param vc={vc:.6f}\n")
    shutil.copyfile(DECK, run.path("cp_step.sp"))
    logf = run.path("cp_step.log")
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", "cp_step.sp"], cwd=run.dir, env=dict(os.environ, SPICE_USERINIT_DIR=run.dir),
                            stdout=lf, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on cp_step.sp (log {logf})")
    rows = parse(open(logf, errors="replace").read(), vc)
    with open(opts["--out"], "w") as f:
        f.write(ROW_HEAD + "\n")
        for r in rows:
            f.write(",".join(f"{x:.6e}" if i else f"{x:d}" for i, x in enumerate(r)) + "\n")
    for r in rows:
        print(f"# {r[0]:+d} {r[1] * 1e12:6.2f} ps: vctl {1e3 * r[7]:8.4f} / {1e3 * r[11]:8.4f} mV, "
              f"z {1e3 * r[8]:8.4f} / {1e3 * r[12]:8.4f} mV (0.2 / 6 ns after)")
    spice.figure("runtime_s", run.runtime(), "%.1f")


if __name__ == "__main__":
    spice.main(main)
