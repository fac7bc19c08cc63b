#!/usr/bin/env python3
"""Known-answer tests of benches/sweep.py (make wireload2x and make crossings): parsing, margins, worst."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sweep  # noqa: E402

FAILS = []


def check(what, got, want):
    if got != want:
        FAILS.append(f"{what}: got {got!r}, want {want!r}")


def near(what, got, want, tol=1e-9):
    if abs(got - want) > tol:
        FAILS.append(f"{what}: got {got!r}, want {want!r}")


MAXROW = {"name": "peaking", "figure": "model.peaking_db", "max": 2}
MINROW = {"name": "tuning_high", "figure": "vco.fmax_ghz", "min": 5.0}
RANGE = {"name": "bandwidth", "figure": "model.bw_mhz", "min": 15, "max": 25}

# margins: sign and size
near("max met", sweep.margin(MAXROW, 1.5), 0.5)
near("max missed", sweep.margin(MAXROW, 2.5), -0.5)
near("min met", sweep.margin(MINROW, 7.0), 2.0)
near("min missed", sweep.margin(MINROW, 4.0), -1.0)
near("range near low", sweep.margin(RANGE, 16.0), 1.0)
near("range near high", sweep.margin(RANGE, 24.5), 0.5)
near("range above", sweep.margin(RANGE, 30.0), -5.0)
check("nan misses", sweep.margin(MAXROW, float("nan")), float("-inf"))

# worst in both orders, and of unequal values
check("worst max a", sweep.worst(MAXROW, [1.0, 1.9]), (1.9, 2 - 1.9))
check("worst max b", sweep.worst(MAXROW, [1.9, 1.0]), (1.9, 2 - 1.9))
check("worst min a", sweep.worst(MINROW, [6.0, 5.5]), (5.5, 0.5))
check("worst min b", sweep.worst(MINROW, [5.5, 6.0]), (5.5, 0.5))
check("worst range", sweep.worst(RANGE, [16.0, 20.0, 24.0])[0], 16.0)
check("worst range b", sweep.worst(RANGE, [24.5, 20.0, 16.0])[0], 24.5)
try:
    sweep.worst(MAXROW, [])
    FAILS.append("worst of no value did not fail")
except ValueError:
    pass

# signoff sim's lines
TEXT = """vco tt temp=0: fmin_ghz=2.1628, fmax_ghz=8.2586, overlap_pct=225.7
vco tt temp=105 cwire=3e-16: fmin_ghz=2.3321, fmax_ghz=-7.8e+00
model tt: bw_mhz=18.5, bw_mhz=19.5, peaking_db=0.9
row tuning_low, met on the schematic: 2.33207 GHz (at most 4) at tt temp=105
Not a sign-off."""
figs, bad = sweep.parse_sim(TEXT, "vco")
check("wheres", sorted(figs), ["tt temp=0", "tt temp=105 cwire=3e-16"])
check("fmax 0", figs["tt temp=0"]["fmax_ghz"], [8.2586])
check("negative exp", figs["tt temp=105 cwire=3e-16"]["fmax_ghz"], [-7.8])
check("no bad", bad, [])
figs, bad = sweep.parse_sim(TEXT, "model")
check("repeated", figs["tt"]["bw_mhz"], [18.5, 19.5])
check("other bench ignored", list(figs), ["tt"])
figs, bad = sweep.parse_sim("loop tt: tie_pp_ps=12.0, spur_dbc=garbled\n", "loop")
check("garbled line is no figure", figs, {})
check("garbled line is a failure", len(bad), 1)
figs, bad = sweep.parse_sim("loop tt: FAILED (exit 1): ngspice aborted\n", "loop")
check("failed line", (figs, len(bad)), ({}, 1))
figs, bad = sweep.parse_sim("", "loop")
check("empty", (figs, bad), ({}, []))

figs, bad = sweep.parse_sim("model tt cwire=3e-16: bw_mhz=20.277..25.595, peaking_db=0.86127..1.003, "
                            "band_n16=8\n", "model")
check("range read as least and greatest", figs["tt cwire=3e-16"]["bw_mhz"], [20.277, 25.595])
check("range no failure", bad, [])
check("range worst of a band", sweep.worst(RANGE, figs["tt cwire=3e-16"]["bw_mhz"])[0], 25.595)
figs, bad = sweep.parse_sim("model tt: bw_mhz=20.2..x\n", "model")
check("broken range fails", (figs, len(bad)), ({}, 1))

figs, bad = sweep.parse_sim("loop tt: tie_pp_ps=1.101 and 8 more\n", "loop")
check("shortened line", (figs, bad), ({"tt": {"tie_pp_ps": [1.101]}}, []))
import tempfile  # noqa: E402
with tempfile.TemporaryDirectory() as tmp:
    d = os.path.join(tmp, "spec", "model", "tt_cwire_3e-16")
    os.makedirs(d)
    with open(os.path.join(d, "command.log"), "w") as f:
        f.write("# model: tt\nbw_mhz = 21.3\nbw_mhz = 25.6\npeaking_db = 0.95\nloop: note = 3 words\n")
    figs, bad = sweep.sim_figures("model tt cwire=3e-16: bw_mhz=21.3..25.6 and 40 more\n", "model", tmp)
    check("full figures from the bench's output", figs, {"tt cwire=3e-16": {"bw_mhz": [21.3, 25.6],
                                                                         "peaking_db": [0.95]}})
    figs, bad = sweep.sim_figures("model tt: bw_mhz=21.3\n", "model", tmp)
    check("missing output fails", (figs, len(bad)), ({}, 1))

# blockdecks.py's lines
BT = """dzd_windows.tdz_wide_ps = 212.5
startup.vmid_v = 0.351
startup.vmid_v = 0.352
FAILED fll_cp (exit 1; no figure printed; log x)
12 decks passed, 1 failed at tt"""
f, failed = sweep.parse_blocks(BT)
check("deck figure", f["dzd_windows"]["tdz_wide_ps"], [212.5])
check("deck repeated", f["startup"]["vmid_v"], [0.351, 0.352])
check("deck failed", list(failed), ["fll_cp"])
f, failed = sweep.parse_blocks("bias_tb.ibias_ua = abc\n")
check("deck garbled", (f, list(failed)), ({}, ["bias_tb"]))

# pairing and rows
check("where key", sweep.where_key("tt temp=0 cwire=3e-16", ("cwire",)), "tt temp=0")
check("where key keeps order", sweep.where_key("ff cwire=3e-16 temp=105.0 vdd=0.665", ("cwire",)),
      "ff temp=105.0 vdd=0.665")
ROWS = [{"name": "power", "figure": "loop.power_mw", "max": 15, "corners": ["tt"]},
        {"name": "lock_corners", "figure": "loop.tie_pp_ps", "max": 20}]
check("corner-limited row at tt", [r["name"] for r in sweep.rows_for("loop.power_mw", "tt", ROWS)], ["power"])
check("corner-limited row at ss", sweep.rows_for("loop.power_mw", "ss", ROWS), [])
check("limit text", sweep.limit_text(RANGE), "15 to 25")

# crossings' aims
import crossings  # noqa: E402
near("aim min", crossings.aim_margin("min", 175, 190.0, {})[1], 15.0)
near("aim max missed", crossings.aim_margin("max", 64, 70.0, {})[1], -6.0)
near("aim absmax negative", crossings.aim_margin("absmax", 1, -1.38, {})[1], -0.38)
near("aim absmax positive", crossings.aim_margin("absmax", 1, 0.6, {})[1], 0.4)
check("aim eq met", crossings.aim_margin("eq", 20, 20.0, {})[1] >= 0, True)
check("aim eq off by one", crossings.aim_margin("eq", 20, 19.0, {})[1] < 0, True)
check("aim eq 0 against 1", crossings.aim_margin("eq", 0, 1.0, {})[1] < 0, True)
W = ("detector_gm.gm_window_lo_v", "detector_gm.gm_window_hi_v")
F = {"detector_gm.gm_window_lo_v": 0.2, "detector_gm.gm_window_hi_v": 0.5}
near("aim within low side", crossings.aim_margin("within", W, 0.25, F)[1], 0.05)
near("aim within high side", crossings.aim_margin("within", W, 0.42, F)[1], 0.08)
near("aim within above", crossings.aim_margin("within", W, 0.55, F)[1], -0.05)
check("aim within unmeasured", crossings.aim_margin("within", W, 0.3, {})[1], float("-inf"))
check("aim nan", crossings.aim_margin("min", 1, float("nan"), {})[1], float("-inf"))

if FAILS:
    print("\n".join(FAILS))
    sys.exit(1)
print("sweep tests passed")
