#!/usr/bin/env python3
"""Review H13: benches/pfd_h13.sp at each corner given (ss, tt, ff by default), one ngspice at a time.

Each corner's deck runs in build/h13/CORNER/pfd_h13 through blockdecks.run_deck and fails on any deck
error, a missing or garbled figure, or a missed set-up aim (h13_setup_ok). Its gate is lane n (rdiv2): the
widest up and dn pulse above vdd/2 in the release windows at most LIMIT_PS. Lane o (the TSPC div2 that
rdiv2 replaced) is the recorded failing case, printed and never gated. Exit 1 if any corner fails.
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import blockdecks  # noqa: E402

DECK = "pfd_h13"
# A false pulse narrower than this passes no narrow window and sets no flag: the shortest passed pulse that
# sets aup or adn is about 2 ps (review H9), the narrow window itself 15-20 ps.
LIMIT_PS = 2.0
GATED = ["h13_rdiv2_up_ps", "h13_rdiv2_dn_ps"]
RECORDED = ["h13_div2_up_ps", "h13_div2_dn_ps"]
NEEDED = ["h13_setup_ok"] + GATED + RECORDED + ["h13_rdiv2_up_peak_mv", "h13_rdiv2_dn_peak_mv",
                                                "h13_div2_up_peak_mv", "h13_div2_dn_peak_mv"]


def judge(figs):
    """figs: [(name, text)] as the deck printed them. Returns (ok, worst_ps, worst_name, recorded_ps, why);
    ok is False for a missing, repeated or garbled figure, a missed set-up aim or a gated pulse over
    LIMIT_PS."""
    vals, why = {}, []
    for k, v in figs:
        if k in vals:
            why.append(f"{k} printed twice")
        try:
            vals[k] = float(v)
        except ValueError:
            why.append(f"{k} = {v!r} is no number")
    for k in NEEDED:
        if k not in vals:
            why.append(f"{k} missing")
        elif vals[k] != vals[k] or vals[k] in (float("inf"), float("-inf")):
            why.append(f"{k} = {vals[k]} is no figure")
    if why:
        return False, None, None, None, "; ".join(why)
    if vals["h13_setup_ok"] != 1.0:
        return False, None, None, None, "set-up aim missed (h13_setup_ok = %g)" % vals["h13_setup_ok"]
    worst_name = max(GATED, key=lambda k: vals[k])
    worst = vals[worst_name]
    recorded = max(vals[k] for k in RECORDED)
    if worst > LIMIT_PS:
        return False, worst, worst_name, recorded, f"{worst_name} = {worst:.3g} ps over {LIMIT_PS:g} ps"
    return True, worst, worst_name, recorded, ""


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corners", nargs="*", default=["ss", "tt", "ff"])
    ap.add_argument("--dir", default=os.path.join(blockdecks.ROOT, "build", "h13"))
    a = ap.parse_args()
    failed = []
    for c in a.corners:
        if c not in ("tt", "ss", "ff"):
            raise SystemExit(f"h13.py: no corner {c!r}")
        name, ok, figs, bad, rc, log = blockdecks.run_deck(c, DECK, os.path.join(os.path.abspath(a.dir), c))
        for k, v in figs:
            print(f"{c}.{k} = {v}")
        if not ok:
            failed.append(c)
            print(f"FAILED {c}: deck (exit {rc}; {'; '.join(bad) or 'no figure printed'}; log {log})")
            continue
        good, worst, wname, rec, why = judge(figs)
        if not good:
            failed.append(c)
            print(f"FAILED {c}: {why} (log {log})")
            continue
        print(f"{c}: rdiv2 widest false pulse {worst:.3g} ps ({wname}), limit {LIMIT_PS:g} ps: pass; "
              f"TSPC div2 (recorded failing case, not gated) {rec:.4g} ps"
              f"{' (shows the hazard)' if rec > LIMIT_PS else ' (no hazard at this corner)'}")
    print(f"{len(a.corners) - len(failed)} corners passed, {len(failed)} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
