#!/usr/bin/env python3
"""make blocks: the block decks at one corner, each in its own run folder with the corner's header.

Each deck is a plain ngspice deck in benches/ that includes header.spice from its run folder and the
blocks by relative path; it prints its figures as 'name = number' lines. A deck fails when ngspice exits
non-zero, the log shows an error, an aborted run or a failed measure, or it prints no figure. As in
benches/spice.py, gmin stepping that fails before source stepping completes the operating point is no
error (a failed source stepping is). Every
figure printed is shown, prefixed by the deck's name. Two decks run at a time (-j), one thread each.
--at NAME=VALUE (repeatable) sets temp, vdd or a corner parameter (rscale, cscale, cwire, sigvt) in the
header, as signoff sim --at does: make wireload2x and make crossings use it.
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import header  # noqa: E402

DECKS = [
    "dzd_windows",        # R1: both dead-zone windows
    "startup",            # R10: bias, filter and ring from power-up with hold on
    "fll_divider",        # divider ratio at N = 20 and 16, reset to first edge, delay, power
    "fll_div2",
    "fll_cp",             # pump current over the control window
    "fll_pfd_dzd",
    "detector_pulser",    # pulse width for each code
    "detector_sampler",
    "detector_gm",        # gm-cell current over the control window
    "detector_tb",        # detector charge against phase, pw = 4
    "detector_tb_pw3",    # the same at pw = 3
    "detector_zero",      # charge at zero input (the 1 % rule)
    "bias_tb",
]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
BAD = re.compile(r"\berror\b|aborted|timestep too small|failed|no such vector", re.I)
GMIN = re.compile(r"^\s*Warning: (dynamic |true |spice3 )?gmin stepping failed\s*$", re.I)


def run_deck(corner, name, base, at=None):
    d = os.path.join(base, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "header.spice"), "w") as f:
        f.write(header.header(corner, at=at))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    log = os.path.join(d, name + ".log")
    deck = os.path.join(ROOT, "benches", name + ".sp")
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=d, stdout=lf, stderr=subprocess.STDOUT,
                            env=dict(os.environ, SPICE_USERINIT_DIR=d)).returncode
    text = open(log, errors="replace").read()
    figs = [(m.group(1), m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m]
    bad = [l.strip() for l in text.splitlines()
           if BAD.search(l) and "Reference value" not in l and not GMIN.search(l)]
    ok = rc == 0 and not bad and figs and not any(v in ("nan", "inf") for _, v in figs)
    return name, ok, figs, bad[:3], rc, log


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--dir", default=None)
    ap.add_argument("--at", action="append", default=[], help="NAME=VALUE: temp, vdd or a parameter")
    ap.add_argument("-j", type=int, default=2, help="decks at a time")
    ap.add_argument("decks", nargs="*", default=DECKS)
    a = ap.parse_args()
    at = header.parse_at(a.at)
    header.conditions(a.corner, at=at)
    for n in a.decks:
        if not os.path.exists(os.path.join(ROOT, "benches", n + ".sp")):
            raise SystemExit(f"blockdecks.py: no deck benches/{n}.sp")
    base = os.path.abspath(a.dir or os.path.join(ROOT, "build", "blocks", a.corner))
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, a.j)) as ex:
        for name, ok, figs, bad, rc, log in ex.map(lambda n: run_deck(a.corner, n, base, at), a.decks):
            for k, v in figs:
                print(f"{name}.{k} = {v}")
            if not ok:
                failed.append(name)
                print(f"FAILED {name} (exit {rc}; {'; '.join(bad) or 'no figure printed'}; log {log})",
                      file=sys.stderr)
    cond = a.corner + "".join(f" {k}={v:g}" for k, v in sorted(at.items()))
    print(f"{len(a.decks) - len(failed)} decks passed, {len(failed)} failed at {cond}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
