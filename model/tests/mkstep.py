"""Step tables for the model's tests (bench agree's set, load_step_tables), made from the committed tables
(tests/cases/tables): ring.csv with the locked band alone, detector.csv and detector2.csv with that band's
locked pw and code 3 alone, pumpidle.csv, and blocks.csv with step_band and step_pw added and the pump's, the
narrow windows' and the flags' keys left out. Band and pw are the full model's locked state at the corner's N.
Usage: python3 model/tests/mkstep.py OUTDIR
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
FULL = os.path.join(ROOT, "tests", "cases", "tables")
BLUMODEL = os.path.join(ROOT, "model", "blumodel")
N_OF_CORNER = {"tt": 20, "ss": 20, "ff": 16}
DROP = re.compile(r"^(dz_narrow|dz_flag_min|i_up_mid|i_dn_mid)")


def state(tables, n):
    r = subprocess.run([BLUMODEL, "--tables", tables, "--state", str(n)], capture_output=True, text=True,
                       check=True)
    return {k.strip(): float(v) for k, v in (l.split("=") for l in r.stdout.splitlines() if "=" in l)}


def corner(c, out):
    src = os.path.join(FULL, c)
    s = state(src, N_OF_CORNER[c])
    band, pw = int(s["state_band"]), int(s["state_pw"])
    d = os.path.join(out, c)
    os.makedirs(d, exist_ok=True)

    def keep(name, test):
        with open(os.path.join(src, name)) as f, open(os.path.join(d, name), "w") as g:
            g.write(next(f))
            g.writelines(l for l in f if test(l.split(",")))

    keep("ring.csv", lambda f: int(f[0]) == band)
    keep("detector.csv", lambda f: int(f[0]) == band and int(f[2]) in (3, pw))
    keep("detector2.csv", lambda f: int(f[0]) == band and int(f[2]) in (3, pw))
    keep("pumpidle.csv", lambda f: True)
    keep("blocks.csv", lambda f: not DROP.match(f[0]))
    with open(os.path.join(d, "blocks.csv"), "a") as g:
        g.write(f"step_band,{band}\nstep_pw,{pw}\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    for c in ("tt", "ss", "ff"):
        corner(c, sys.argv[1])
