#!/usr/bin/env python3
"""The pump's tables of one corner made again after a change to the pump alone (its unit counts), into a copy
of a tables folder: pump.csv (characterise.pump_table), pumpq.csv and pumpidle.csv (benches/cp_lead.py at
the control window's quarters), and blocks.csv's i_up_mid_a, i_dn_mid_a and hold_ohm; every other table is
copied. The control window must come out as the folder's (vctl_lo_v, vctl_hi_v within 1 mV), since the
other tables were measured in it; otherwise the step fails and the whole table set is to be made again.

By hand: python3 benches/pump_tables.py --corner C --from DIR --out DIR [--dir RUN]
"""
import os
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import characterise  # noqa: E402
import cp_charge  # noqa: E402
import cp_lead  # noqa: E402
import spice  # noqa: E402
import window as win  # noqa: E402
from spice import BenchError  # noqa: E402

WINDOW_TOL = 1e-3


def check_window(lo, hi, lo0, hi0):
    """The new control window must be the folder's within WINDOW_TOL at both edges."""
    if abs(lo - lo0) > WINDOW_TOL or abs(hi - hi0) > WINDOW_TOL:
        raise BenchError(f"pump_tables: control window {lo:.4f}..{hi:.4f} V, the folder's {lo0:.4f}..{hi0:.4f} V")


def rewrite_blocks(lines, new):
    """blocks.csv's lines with the keys of new replaced (each must be there once), the rest as they were."""
    keys = [line.split(",", 1)[0] for line in lines]
    for k in new:
        if keys.count(k) != 1:
            raise BenchError(f"pump_tables: blocks.csv holds {k} {keys.count(k)} times")
    return [f"{k},{new[k]:.6e}" if k in new else line for k, line in zip(keys, lines)]


def main():
    argv = sys.argv[1:]
    opts = {}
    for k in ("--from", "--out"):
        if k not in argv:
            raise BenchError(f"pump_tables: {k} DIR is required")
        i = argv.index(k)
        opts[k] = os.path.abspath(argv[i + 1])
        del argv[i:i + 2]
    src, out = opts["--from"], opts["--out"]
    if src == out:
        raise BenchError("pump_tables: --out must differ from --from")
    run = spice.Run("pump_tables", argv)
    lines = [line.rstrip("\n") for line in open(os.path.join(src, "blocks.csv"))]
    b = dict(line.split(",", 1) for line in lines)
    if b.get("corner") != run.corner:
        raise BenchError(f"pump_tables: {src} holds corner {b.get('corner')}, the run is {run.corner}")
    os.makedirs(out, exist_ok=True)
    for f in os.listdir(src):
        if f.endswith(".csv"):
            shutil.copyfile(os.path.join(src, f), os.path.join(out, f))
    v, cur, _, pump, hold_ohm, _ = characterise.pump_table(run, out)
    lo, hi = (float(x) for x in win.window_from(v, cur))
    lo0, hi0 = float(b["vctl_lo_v"]), float(b["vctl_hi_v"])
    check_window(lo, hi, lo0, hi0)
    mid = 0.5 * (lo0 + hi0)
    new = {"i_up_mid_a": float(np.interp(mid, pump[0], pump[1])),
           "i_dn_mid_a": float(np.interp(mid, pump[0], pump[2])), "hold_ohm": hold_ohm}
    with open(os.path.join(out, "blocks.csv"), "w") as f:
        f.write("\n".join(rewrite_blocks(lines, new)) + "\n")
    log = lambda m: print(f"# {m}", file=sys.stderr, flush=True)  # noqa: E731
    cp_lead.measure(run, out, float(b["dz_narrow_s"]), float(b["dz_narrow_dn_s"]), cp_charge.levels(lo0, hi0),
                    log=log)
    print(f"# {run.corner}: pump tables in {out}; i_up_mid {new['i_up_mid_a'] * 1e6:.2f} uA, i_dn_mid "
          f"{new['i_dn_mid_a'] * 1e6:.2f} uA")
    spice.figure("runtime_s", run.runtime(), "%.1f")


if __name__ == "__main__":
    spice.main(main)
