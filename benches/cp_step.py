#!/usr/bin/env python3
"""vctl and z after one passed pulse of the frequency loop's pump, from the plain deck benches/cp_step.sp, for
the model's agreement test (design review H11).

The deck runs once at level vc (one ngspice): through pfd, dzd and cp, an up and a dn comparison whose
leads are the side's narrow window (dz_narrow_s, dz_narrow_dn_s of the tables' blocks.csv) plus each set
passed pulse (5, 20, 120 ps), into the real filter. Its log is read strictly: a missing, garbled, repeated
or extra line, a failed measure (-1, which the deck prints for every value of a pulse where one failed), a
setup line off vc or an error line fails. The rows go into a CSV (header ROW_HEAD), one a pulse: its sign,
its passed pulse as the model takes it (the lead at the pfd's pins less the window), the time t0 of the
first read, the pulse's start (leading edge plus the window) and end (lagging edge), vctl and z at t0 (0.1
ns before the leading edge) and their steps from there at 0.2, 1 and 6 ns after the lagging edge.

By hand: python3 benches/cp_step.py --corner tt --dir DIR --vc V --tables DIR --out FILE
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
WIDTHS = ("5p", "20p", "120p")
BAD = re.compile(r"\berror\b|aborted|timestep too small|no such vector|no convergence|not available|"
                 r"source stepping failed|failed!", re.I)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SETUP = re.compile(rf"^cpsetup ({NUM})\s*$")
STEP = re.compile(rf"^cpstep ({NUM}) (\d+)p((?: {NUM}){{11}})\s*$")
ROW_HEAD = "side,width_s,t0_s,t_rise_s,t_fall_s,v0_v,z0_v,dv02_v,dz02_v,dv1_v,dz1_v,dv6_v,dz6_v"


def parse(text, vc, dz_up, dz_dn):
    """The deck's log: rows (side, width_s, t0, t_rise, t_fall, v0, z0, dv02, dz02, dv1, dz1, dv6, dz6) in the order
    up 5, dn 5, up 20, dn 20, up 120, dn 120; width and t_rise count from the side's window dz_up or dz_dn."""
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
        ta, tb = v[1], v[2]
        t_on = ta + (dz_up if s > 0 else dz_dn)
        if not tb > t_on:
            raise BenchError(f"cp_step: pulse {s:+d} {w} ps: the lagging edge at {tb} is not past the window's "
                             f"end at {t_on}")
        out.append((s, tb - t_on, v[0], t_on) + tuple(v[2:]))
    return out


def main():
    argv = sys.argv[1:]
    opts = {}
    for k in ("--vc", "--out", "--tables"):
        if k not in argv:
            raise BenchError(f"cp_step: {k} is required")
        i = argv.index(k)
        opts[k] = argv[i + 1]
        del argv[i:i + 2]
    vc = round(float(opts["--vc"]), 6)
    b = dict(line.strip().split(",", 1) for line in open(os.path.join(opts["--tables"], "blocks.csv")))
    dz_up, dz_dn = float(b["dz_narrow_s"]), float(b["dz_narrow_dn_s"])
    run = spice.Run("cp_step", argv, cells=["pfd", "dzd", "cp", "lpf", "bias"])
    with open(run.path("cp_run.spice"), "w") as f:
        f.write("* this run's vctl level and narrow windows (benches/cp_step.py)\n")
        f.write(f".param vc={vc:.6f} dzu={dz_up:.6e} dzn={dz_dn:.6e}\n")
    shutil.copyfile(DECK, run.path("cp_step.sp"))
    shutil.copyfile(os.path.join(spice.ROOT, "benches", "tapload.sp"), run.path("tapload.sp"))
    logf = run.path("cp_step.log")
    with open(logf, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", "cp_step.sp"], cwd=run.dir, env=dict(os.environ, SPICE_USERINIT_DIR=run.dir),
                            stdout=lf, stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise BenchError(f"ngspice exit {rc} on cp_step.sp (log {logf})")
    rows = parse(open(logf, errors="replace").read(), vc, dz_up, dz_dn)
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
