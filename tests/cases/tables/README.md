# Block tables at tt, ss and ff

Generated files: bench model's own tables, made by `python3 benches/model.py --corner C --tables-only --out
build/tab/C --dir build/tabrun-C` at commit 0996f6b (the steered pump of blocks/cp.sp, mv = 3.5, mz = 18),
2026-12-21, 17:42-17:52 UTC, the three corners side by side, and copied here. Bench model makes them with
benches/characterise.py; pumpq.csv and pumpidle.csv come from its step benches/cp_charge.py, the noise
tables isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv from benches/ringnoise.py. They feed the logic
bench (tb/) and model/trimgen, which writes rtl/blu_trim.svh from them (`make -C model trim`, trim_misses =
0), and model/tests/mklean.py, which writes tests/cases/model/lean.

Dead zone at each corner, from the dead-zone deck (benches/dzd_deadzone.sp: inputs through the reference
driver, bias from the bias block, comparisons at 125 MHz, both sides):

| corner | narrow up (ps) | narrow dn (ps) | wide up (ps) | wide dn (ps) | aup flag from (ps) | adn flag from (ps) |
|---|---|---|---|---|---|---|
| tt | 11.50 | 10.55 | 216.80 | 215.16 | 3.01 | 2.55 |
| ss | 15.02 | 13.08 | 217.77 | 216.17 | 3.97 | 3.72 |
| ff | 9.52 | 8.58 | 217.86 | 217.12 | 2.49 | 2.47 |

pump.csv, pumpq.csv and pumpidle.csv, and blocks.csv's i_up_mid_a, i_dn_mid_a and hold_ohm, were made
again after the pump's junction share was cut to mz = 4 (blocks/cp.sp of commit 90b147e), by `python3
benches/pump_tables.py --corner C --from tests/cases/tables/C --out build/pt/C --dir build/ptrun-C`,
2026-12-21, 18:04-18:20 UTC, one corner after another; the control window came out the same. pumpq.csv
and pumpidle.csv (design review H11, H12) now come from benches/cp_lead.py, as bench model makes them: the
charge through pfd, dzd and cp against the lead beyond each side's narrow window, at three levels of the
folder's control window. Idle current into the junction, mid-window: -0.014 nA at tt, -0.031 nA at ss
(105 C), -0.033 nA at ff (the rail-switched pump before: 0.45, 23.4 and -0.02 nA). The trim from these
folders moved BAND_TYP for N = 19 back to 10.

Bench model's own table step at tt on that pump (`python3 benches/model.py --corner tt --tables-only --out
build/full-tt --dir build/fullrun-tt`, commit f7870ae, 2026-12-21, 18:27-18:43 UTC) made every table of
the tt folder again byte for byte, but one charge of pumpq.csv (2.18302e-15 against 2.18303e-15) and
noiseop.csv's run times; `model/blumodel --tables` on it printed the same figures. ss and ff were not
made again that way.
