#!/usr/bin/env python3
"""Known answers for benches/window.py: vmid's place in the window and the window rule itself."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spice import BenchError  # noqa: E402
from window import vmid_position, window_from  # noqa: E402

fails = 0


def check(name, got, want, tol=1e-9):
    global fails
    ok = abs(got - want) <= tol
    fails += not ok
    print(f"{'ok  ' if ok else 'FAIL'} {name}: {got:.6g} (want {want:.6g})")


def must_fail(name, f):
    global fails
    try:
        f()
    except BenchError:
        print(f"ok   {name}: refused")
        return
    fails += 1
    print(f"FAIL {name}: accepted")


# place of vmid: bottom, middle, top, a quarter, outside on both sides
check("pos at lo", vmid_position(0.165, 0.165, 0.445), 0.0)
check("pos at middle", vmid_position(0.305, 0.165, 0.445), 0.5)
check("pos at hi", vmid_position(0.445, 0.165, 0.445), 1.0)
check("pos quarter", vmid_position(0.25, 0.2, 0.4), 0.25)
check("pos above (ss before the repair)", vmid_position(0.4125, 0.175, 0.385), 1.130952381, 1e-6)
check("pos below", vmid_position(0.1, 0.2, 0.4), -0.5)
# garbled input: swapped or empty window, not a number
must_fail("window swapped", lambda: vmid_position(0.3, 0.4, 0.2))
must_fail("window empty", lambda: vmid_position(0.3, 0.3, 0.3))
must_fail("vmid nan", lambda: vmid_position(float("nan"), 0.2, 0.4))
must_fail("hi nan", lambda: vmid_position(0.3, 0.2, float("nan")))

# window rule: one current flat within 10 % on 0.2..0.5 V and far off outside; a second narrower one
v = np.round(np.arange(0.0, 0.7001, 0.005), 3)
flat = np.where((v >= 0.2) & (v <= 0.5), 1e-5, 3e-5)
narrow = np.where((v >= 0.25) & (v <= 0.45), -1e-5, -5e-6)
lo, hi = window_from(v, [flat])
check("window lo", lo, 0.2)
check("window hi", hi, 0.5)
lo, hi = window_from(v, [flat, narrow])
check("window lo, two currents", lo, 0.25)
check("window hi, two currents", hi, 0.45)
lo, hi = window_from(v, [narrow, flat])
check("window lo, order swapped", lo, 0.25)
check("window hi, order swapped", hi, 0.45)
must_fail("zero current at mid-window", lambda: window_from(v, [np.zeros_like(v)]))

print(f"{fails} failed")
sys.exit(1 if fails else 0)
