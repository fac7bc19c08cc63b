# Block tables at tt, ss and ff

Generated files: bench model's own tables, made by `python3 benches/model.py --corner C --tables-only --out
build/tab/tables_C --dir build/tab/run_C` at commit 8026502 (the static reference divide-by-2, the gated
dead-zone detector on trap, the gm cell's boost pair, the steered pump with mz = 4, the detector's curves at
the loop's band and N for every code), 2026-12-21, 18:31-18:51 UTC, the three corners side by side, and
copied here. Bench model makes them with benches/characterise.py: detector.csv and detector2.csv from
benches/det_curve.sp (doc/detector.md), the dead zones from benches/dzd_deadzone.sp (doc/deadzone.md),
pumpq.csv and pumpidle.csv from benches/cp_lead.sp (the charge through pfd, dzd and cp against the lead
beyond each side's narrow window, at three levels of the control window; design review H11, H12), the
noise tables isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv from benches/ringnoise.py.

pump.csv, pumpq.csv, pumpidle.csv and blocks.csv's i_up_mid_a, i_dn_mid_a and hold_ohm were then made again
after the pump's vctl share was cut from mv = 3.5 to 3 (blocks/cp.sp), by `python3 benches/pump_tables.py
--corner C --from tests/cases/tables/C --out build/pt/C --dir build/pt/run_C`, 2026-12-21, 18:53-18:59 UTC,
the three corners side by side; the control window came out the same at every corner.

They feed the logic bench (tb/) and model/trimgen, which writes rtl/blu_trim.svh from them (`make -C model
trim`, trim_misses = 0; TRIM_PW now 3 for band offsets +1 to -4 and 5 for +2 and +3), and
model/tests/mklean.py, which writes tests/cases/model/lean.

Dead zone at each corner, from the dead-zone deck (inputs through the reference driver, bias from the bias
block, comparisons at 125 MHz, both sides; trap):

| corner | narrow up (ps) | narrow dn (ps) | wide up (ps) | wide dn (ps) | aup flag from (ps) | adn flag from (ps) |
|---|---|---|---|---|---|---|
| tt | 11.51 | 10.55 | 216.86 | 216.06 | 3.08 | 2.50 |
| ss | 14.52 | 13.01 | 218.82 | 217.15 | 4.54 | 3.69 |
| ff | 9.51 | 8.59 | 218.84 | 218.14 | 2.49 | 2.46 |
