"""Lean search tables for the model's tests (tests/cases/model/lean/{tt,ss,ff}), made from the committed
tables (tests/cases/tables): blocks.csv with the keys `blumodel --search` reads, and ring.csv with one point
a band, the band's frequency at vmid, for the bands the search asks for at N = 16..20 (added one at a time
as `blumodel --search` names them, as bench loop does). Usage: python3 model/tests/mklean.py [OUTDIR]
"""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
FULL = os.path.join(ROOT, "tests", "cases", "tables")
BLUMODEL = os.path.join(ROOT, "model", "blumodel")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from loop import write_ring  # noqa: E402  (the lean ring.csv as bench loop writes it)
KEYS = ["corner", "f_ref_hz", "vmid_v", "rz_ohm", "cz_f", "cp_f", "hold_ohm", "div_first_edges",
        "div_first_extra_s", "div_delay_s"]


def ring_at(path, vmid):
    """Each band's frequency at vmid, linear between the table's points."""
    pts = {}
    with open(path) as f:
        next(f)
        for line in f:
            b, v, fr = line.strip().split(",")
            pts.setdefault(int(b), []).append((float(v), float(fr)))
    out = {}
    for b, p in pts.items():
        p.sort()
        for (v0, f0), (v1, f1) in zip(p, p[1:]):
            if v0 <= vmid <= v1:
                out[b] = f0 + (f1 - f0) * (vmid - v0) / (v1 - v0)
                break
    return out


def corner(c, out):
    blocks = dict(l.strip().split(",", 1) for l in open(os.path.join(FULL, c, "blocks.csv")) if "," in l)
    vmid = float(blocks["vmid_v"])
    at_vmid = ring_at(os.path.join(FULL, c, "ring.csv"), vmid)
    d = os.path.join(out, c)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "blocks.csv"), "w") as f:
        f.write("name,value\n" + "".join(f"{k},{blocks[k]}\n" for k in KEYS))
    have = {}
    for n in range(16, 21):
        while True:
            write_ring(d, have, vmid) if have else write_ring(d, {7: at_vmid[7]}, vmid)
            have = have or {7: at_vmid[7]}
            r = subprocess.run([BLUMODEL, "--tables", d, "--search", str(n)], capture_output=True, text=True)
            m = re.search(r"^need_band = (\d+)$", r.stdout, re.M)
            if r.returncode == 3 and m:
                have[int(m.group(1))] = at_vmid[int(m.group(1))]
                continue
            if r.returncode != 0:
                sys.exit(f"{c} N={n}: blumodel exited {r.returncode}: {r.stderr.strip()}")
            break
    write_ring(d, have, vmid)
    return sorted(have)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "tests", "cases", "model", "lean")
    for c in ("tt", "ss", "ff"):
        print(c, "bands", corner(c, out))


if __name__ == "__main__":
    main()
