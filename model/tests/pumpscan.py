"""The worst relock_ns (both signs, both comparison edges, N = 16..20) and lock_us of model/blumodel at each
corner of a tables folder, for each pump scale IV,IZ (--pump-scale). --points all takes every corner point
of the folder (a process's folder and its P_v0665_t0, P_v0735_t0, P_v0665_t105, P_v0735_t105 folders)
instead of tt, ss and ff alone. A run that fails prints its error, and the scan exits 1 at the end. Usage:
python3 model/tests/pumpscan.py [--points all] TABLES IV,IZ [IV,IZ ...]   (two blumodel runs at a time)
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

BLUMODEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "blumodel")
ENDS = ("_v0665_t0", "_v0735_t0", "_v0665_t105", "_v0735_t105")


def points(tables, every):
    if not every:
        return ["tt", "ss", "ff"]
    out = []
    for p in ("tt", "ss", "ff"):
        out += [d for d in [p] + [p + e for e in ENDS] if os.path.isfile(os.path.join(tables, d, "blocks.csv"))]
    return out


def run(d, iv, iz):
    r = subprocess.run([BLUMODEL, "--tables", d, "--pump-scale", str(iv), str(iz)], capture_output=True, text=True)
    if r.returncode != 0:
        return None, None, r.stderr.strip()[-200:]
    f = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            f.setdefault(m.group(1), float(m.group(2)))
    rel = [f[f"relock_{s}_ns_n{n}"] for n in range(16, 21) for s in ("up", "dn")]
    lock = [f[f"lock_us_n{n}"] for n in range(16, 21)]
    return max(rel), max(lock), rel


def main():
    args = sys.argv[1:]
    every = args[:2] == ["--points", "all"]
    if every:
        args = args[2:]
    if len(args) < 2:
        sys.exit(__doc__)
    scales = [tuple(map(float, s.split(","))) for s in args[1:]]
    jobs = [(c, iv, iz) for iv, iz in scales for c in points(args[0], every)]
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(lambda j: run(os.path.join(args[0], j[0]), j[1], j[2]), jobs))
    print("iv iz corner worst_relock_ns worst_lock_us relock_ns(+1% -1%, N = 16..20)")
    failed = 0
    for (c, iv, iz), (r, lk, rel) in zip(jobs, res):
        if r is None:
            failed += 1
            print(f"{iv:.3f} {iz:.3f} {c} error {rel}")
        else:
            print(f"{iv:.3f} {iz:.3f} {c} {r:.1f} {lk:.3f} " + " ".join(f"{x:.0f}" for x in rel))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
