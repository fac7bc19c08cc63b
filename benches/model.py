#!/usr/bin/env python3
"""Bench model (architecture section 9): every block measured at the corner on transistors, then the loop
model on those tables.

benches/characterise.py writes ring.csv, detector.csv, pump.csv, pumpq.csv, pumpidle.csv and blocks.csv into
tables/ of the run's folder, then benches/ringnoise.py the noise tables (isf.csv, ringnoise.csv, detnoise.csv, noiseop.csv);
model/blumodel --tables that folder then prints the model's figures, which pass through with its notes
(lines starting '# '), with this bench's runtime_s. Any failed simulation, missing vector, table that cannot be made, or a missing or
failing model binary fails the bench.

Under signoff (every leaf block in cell): python3 benches/model.py [--no-jitter]
--no-jitter makes no noise table and prints no jitter (bench model_ends: points where no row reads it).
By hand: python3 benches/model.py --corner tt [--dir DIR]
Tables only: python3 benches/model.py --corner tt [--at NAME=VALUE ...] --tables-only --out DIR [--all-codes]
The detector's tables hold every band the search picks for N = 16..20, each with code 3 and the codes the trim
gives at its offsets +-1; --all-codes measures every code, as model/trimgen needs (tests/cases/tables).
Bench agree (the same script, --agree): its own tables instead (benches/agree_tables.py: only what the
locked step uses), the model's locked state on them for the corner's N (`model/blumodel --lean --state N`),
then the whole transistor deck from it with a 10 ps reference step, against the model (benches/agree.py):
step_error_pct. With --tables-only --agree, those tables alone.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import agree  # noqa: E402
import agree_tables  # noqa: E402
import characterise  # noqa: E402
import loop  # noqa: E402
import ringnoise  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure  # noqa: E402

BLUMODEL = os.path.join(spice.ROOT, "model", "blumodel")
# a figure line: a number, or nan / inf where the model says that a case did not lock (passed through, so
# that the row fails as unmet rather than unmeasured)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf))\s*$")


def note(msg):
    print(f"# model: {msg}", file=sys.stderr, flush=True)


def run_model(tables, no_jitter=False):
    """model/blumodel --tables DIR [--no-jitter]; its figure lines, parsed; anything else with '=' fails."""
    if not os.access(BLUMODEL, os.X_OK):
        raise BenchError(f"{BLUMODEL} is missing or not executable (make -C model)")
    r = subprocess.run([BLUMODEL, "--tables", tables] + (["--no-jitter"] if no_jitter else []),
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"blumodel exited {r.returncode}: {r.stderr.strip()[-400:]}")
    figs = []
    for line in r.stdout.splitlines():
        if line.startswith("# "):
            print(line, flush=True)       # the model's notes (the jitter is an estimate) pass through
            continue
        if "=" not in line:
            continue
        m = FIGURE.match(line)
        if not m:
            raise BenchError(f"blumodel printed a line that is no figure: {line!r}")
        figs.append((m.group(1), m.group(2)))
    if not figs:
        raise BenchError("blumodel printed no figures")
    return figs


def model_state(tables, n, lean=False):
    """The model's locked state for N: `model/blumodel --tables DIR --state N` after its search, or with
    lean on the step's own tables (`--lean`: a locked loop at their band and code)."""
    r = subprocess.run([BLUMODEL, "--tables", tables] + (["--lean"] if lean else []) + ["--state", str(n)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"blumodel --state {n} exited {r.returncode}: {r.stderr.strip()[-400:]}")
    state = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            state[m.group(1)] = float(m.group(2))
    return state


def bench():
    argv = sys.argv[1:]
    tables_only, out = False, None
    agree_too = "--agree" in argv
    if agree_too:
        argv.remove("--agree")
    no_jitter = "--no-jitter" in argv
    if no_jitter:
        argv.remove("--no-jitter")
        if agree_too:
            raise BenchError("--no-jitter is not for --agree")
    all_codes = "--all-codes" in argv
    if all_codes:
        argv.remove("--all-codes")
    if "--tables-only" in argv:
        tables_only = True
        argv.remove("--tables-only")
    if "--out" in argv:
        i = argv.index("--out")
        out = os.path.abspath(argv[i + 1])
        del argv[i:i + 2]
    if (tables_only or out or all_codes) and os.environ.get("SIGNOFF_HEADER"):
        raise BenchError("--tables-only, --out and --all-codes are for runs by hand")
    if tables_only and not out:
        raise BenchError("--tables-only needs --out DIR")
    run = spice.Run("model", argv)
    tables = out or run.path("tables")
    note(f"{run.corner} {run.temp:g} C, tables in {tables}")
    if agree_too:
        # bench agree: its own tables (benches/agree_tables.py), the model's locked state on them, then the
        # corner's whole transistor deck from that state against the model
        times, _ = agree_tables.step_tables(run, tables, log=note)
    else:
        times, _ = characterise.all_tables(run, tables, log=note, all_codes=all_codes)
    note("parts (wall s / ngspice cpu s): " + ", ".join(f"{k} {w:.0f}/{c:.0f}" for k, (w, c) in times.items()))
    if not agree_too and not no_jitter:
        ringnoise.make(run, tables)      # the jitter's noise tables: ISF and .noise decks at the detector's point
    if tables_only:
        return
    if agree_too:
        n = loop.N_OF_CORNER[run.corner]
        agree.agree(run, tables, model_state(tables, n, lean=True), n, lean=True)
        figure("runtime_s", run.runtime(), "%.1f")
        return
    figs = run_model(tables, no_jitter)
    for name, value in figs:
        if name == "runtime_s":
            continue          # the bench's own run time, tables and model together, is printed below
        print(f"{name} = {value}", flush=True)
    figure("runtime_s", run.runtime(), "%.1f")


if __name__ == "__main__":
    spice.main(bench)
