# Block tables at tt, ss and ff

Generated files: bench model's own tables, made by `python3 benches/model.py --corner C --tables-only --out
build/tab/C --dir build/tabrun-C` at commit 0996f6b (the steered pump of blocks/cp.sp, mv = 3.5, mz = 18),
2026-12-21, 17:42-17:52 UTC, the three corners side by side, and copied here. Bench model makes them with
benches/characterise.py; pumpq.csv and pumpidle.csv come from its step benches/cp_charge.py, the noise
tables isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv from benches/ringnoise.py. They feed the logic
bench (tb/) and model/trimgen, which writes rtl/blu_trim.svh from them (`make -C model trim`, trim_misses =
0; BAND_TYP for N = 19 moved from 10 to 11), and model/tests/mklean.py, which writes tests/cases/model/lean.

Dead zone at each corner, from the dead-zone deck (benches/dzd_deadzone.sp: inputs through the reference
driver, bias from the bias block, comparisons at 125 MHz, both sides):

| corner | narrow up (ps) | narrow dn (ps) | wide up (ps) | wide dn (ps) | aup flag from (ps) | adn flag from (ps) |
|---|---|---|---|---|---|---|
| tt | 11.50 | 10.55 | 216.80 | 215.16 | 3.01 | 2.55 |
| ss | 15.02 | 13.08 | 217.77 | 216.17 | 3.97 | 3.72 |
| ff | 9.52 | 8.58 | 217.86 | 217.12 | 2.49 | 2.47 |

pumpq.csv and pumpidle.csv hold the pump's charge per passed pulse and its idle currents (design review
H11, H12) at three levels of each folder's own control window. Idle current into the junction, mid-window:
-0.014 nA at tt, -0.031 nA at ss (105 C), -0.033 nA at ff (the rail-switched pump before: 0.45, 23.4 and
-0.02 nA).
