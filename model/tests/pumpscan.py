"""The worst relock_ns (both signs, both comparison edges, N = 16..20) and lock_us of model/blumodel at each
corner of a tables folder, for each pump scale IV,IZ (--pump-scale). Usage:
python3 model/tests/pumpscan.py TABLES IV,IZ [IV,IZ ...]   (two blumodel runs at a time)
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

BLUMODEL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "blumodel")


def run(d, iv, iz):
    r = subprocess.run([BLUMODEL, "--tables", d, "--pump-scale", str(iv), str(iz)], capture_output=True, text=True)
    if r.returncode != 0:
        raise SystemExit(f"blumodel --tables {d}: exit {r.returncode}: {r.stderr.strip()[-300:]}")
    f = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\w+) = (\S+)$", line)
        if m:
            f.setdefault(m.group(1), float(m.group(2)))
    rel = [f[f"relock_{s}_ns_n{n}"] for n in range(16, 21) for s in ("up", "dn")]
    lock = [f[f"lock_us_n{n}"] for n in range(16, 21)]
    return max(rel), max(lock), rel


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    scales = [tuple(map(float, s.split(","))) for s in sys.argv[2:]]
    jobs = [(c, iv, iz) for iv, iz in scales for c in ("tt", "ss", "ff")]
    with ThreadPoolExecutor(2) as ex:
        res = list(ex.map(lambda j: run(os.path.join(sys.argv[1], j[0]), j[1], j[2]), jobs))
    print("iv iz corner worst_relock_ns worst_lock_us relock_ns(+1% -1%, N = 16..20)")
    for (c, iv, iz), (r, lk, rel) in zip(jobs, res):
        print(f"{iv:.3f} {iz:.3f} {c} {r:.1f} {lk:.3f} " + " ".join(f"{x:.0f}" for x in rel))


if __name__ == "__main__":
    main()
