#!/usr/bin/env python3
"""Bench logic: builds and runs the logic's benches (tb/Makefile) in $SIGNOFF_DIR (else build/logic) and
prints bench_failures, reset_failures, line_coverage_pct and runtime_s. Line coverage is Verilator's, from
the bench around the model and the reset test's Verilator build, merged on the RTL's source lines. Exits
non-zero when a build or a run fails or a count cannot be read.
Usage: python3 tb/logic.py [--tables ROOT]  (ROOT holds tt/ ss/ ff/; default tests/cases/tables)
The bench's cases force the ring into bands the loop never runs at a corner (the search's boundaries, the
end bands, a neighbour step), where the corner's tables hold no detector curves: its own copies of the
tables (in its run folder) give each such band the curves of the nearest measured band. The logic's
checks do not depend on the detector's gain."""
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class BenchError(Exception):
    pass


def run(cmd, log, cwd):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise BenchError(f"{' '.join(cmd)} failed (exit {r.returncode}), see {log}")
    with open(log) as f:
        return f.read()


def count(text, name, log):
    m = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(m) != 1:
        raise BenchError(f"no single '{name} = N' line in {log}")
    return int(m[0])


def every_band(src, dst):
    """A copy of one corner's tables in dst whose detector.csv and detector2.csv hold every band 0..15: a band
    the tables lack takes the rows of the nearest measured band (the lower one where two are as near)."""
    os.makedirs(dst, exist_ok=True)
    for f in os.listdir(src):
        if f.endswith(".csv"):
            shutil.copyfile(os.path.join(src, f), os.path.join(dst, f))
    for name in ("detector.csv", "detector2.csv"):
        with open(os.path.join(src, name)) as f:
            head = f.readline()
            rows = {}
            for line in f:
                b, rest = line.split(",", 1)
                rows.setdefault(int(b), []).append(rest)
        if head.strip() != "band,vctl_v,pw,phase_rad,charge_c" or not rows:
            raise BenchError(f"{src}/{name}: not a detector table by band")
        with open(os.path.join(dst, name), "w") as f:
            f.write(head)
            for b in range(16):
                near = min(rows, key=lambda m: (abs(m - b), m))
                f.writelines(f"{b},{r}" for r in rows[near])


def canonical(key):
    """A coverage point's key with the source named rtl/FILE and the hierarchy from blu_ctrl down, so that
    both builds' points of one RTL line merge; None for points outside rtl/."""
    fields = key.split("\x01")
    out = []
    for fld in fields:
        if fld.startswith("f\x02"):
            path = fld[2:]
            if "rtl/" not in path:
                return None
            fld = "f\x02rtl/" + os.path.basename(path)
        elif fld.startswith("h\x02"):
            h = fld[2:]
            for pre in ("blu_ctrl.blu_ctrl", "reset_tb.dut"):
                if h.startswith(pre):
                    h = "blu_ctrl" + h[len(pre):]
                    break
            else:
                return None
            fld = "h\x02" + h
        out.append(fld)
    return "\x01".join(out)


def merge_coverage(files, out):
    points = {}
    for fn in files:
        with open(fn, encoding="latin-1") as f:
            for line in f:
                m = re.match(r"^C '(.*)' (\d+)$", line.rstrip("\n"))
                if not m:
                    continue
                k = canonical(m.group(1))
                if k is not None:
                    points[k] = points.get(k, 0) + int(m.group(2))
    if not points:
        raise BenchError("no RTL coverage points in " + ", ".join(files))
    with open(out, "w", encoding="latin-1") as f:
        f.write("# SystemC::Coverage-3\n")
        for k, v in sorted(points.items()):
            f.write(f"C '{k}' {v}\n")


def main():
    t0 = time.time()
    tables = os.path.join(ROOT, "tests", "cases", "tables")
    args = sys.argv[1:]
    if args[:1] == ["--tables"] and len(args) == 2:
        tables = os.path.abspath(args[1])
    elif args:
        print(__doc__, file=sys.stderr)
        return 2
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(out, exist_ok=True)
    try:
        # build
        run(["make", "-C", os.path.join(ROOT, "tb"), "-j2", f"BUILD={out}"], os.path.join(out, "build.log"),
            ROOT)
        # Icarus reset test
        log = os.path.join(out, "reset_icarus.log")
        reset_failures = count(run(["vvp", "-n", os.path.join(out, "reset.vvp")], log, out),
                               "reset_failures", log)
        # the reset test's Verilator coverage build
        rv = os.path.join(out, "rv")
        cov_reset = os.path.join(rv, "coverage.dat")
        if os.path.exists(cov_reset):
            os.remove(cov_reset)
        log = os.path.join(out, "reset_verilator.log")
        reset_failures += count(run([os.path.join(rv, "Vreset_tb")], log, rv), "reset_failures", log)
        # the bench around the model, one coverage file per closed loop
        covdir = os.path.join(out, "cov")
        os.makedirs(covdir, exist_ok=True)
        for fn in os.listdir(covdir):
            os.remove(os.path.join(covdir, fn))
        filled = os.path.join(out, "tables")
        shutil.rmtree(filled, ignore_errors=True)
        for c in ("tt", "ss", "ff"):
            every_band(os.path.join(tables, c), os.path.join(filled, c))
        log = os.path.join(out, "bench.log")
        text = run([os.path.join(out, "logic_tb"), "--tables", filled, "--cov", covdir], log, out)
        bench_failures = count(text, "bench_failures", log)
        # coverage
        files = [os.path.join(covdir, f) for f in sorted(os.listdir(covdir))] + [cov_reset]
        for f in files:
            if not os.path.exists(f):
                raise BenchError("missing coverage file " + f)
        merged = os.path.join(out, "coverage_merged.dat")
        merge_coverage(files, merged)
        log = os.path.join(out, "coverage.log")
        text = run(["verilator_coverage", "--annotate-min", "1", "--annotate",
                    os.path.join(out, "annotated"), merged], log, ROOT)
        m = re.search(r"Total coverage \((\d+)/(\d+)\)", text)
        if not m or int(m.group(2)) == 0:
            raise BenchError("no total in " + log)
        pct = 100.0 * int(m.group(1)) / int(m.group(2))
    except (BenchError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 1
    print(f"bench_failures = {bench_failures}")
    print(f"reset_failures = {reset_failures}")
    print(f"line_coverage_pct = {pct:.1f}")
    print(f"runtime_s = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
