# Block tables at tt, ss and ff

Generated files: bench model's own tables, made by `python3 benches/model.py --corner C --tables-only --out
build/tab2/tables_C --dir build/tab2/run_C` at commit c6b6f72 (the static reference divide-by-2, the gated
dead-zone detector on trap, the gm cell's boost pair, the steered pump with mv = 3 and mz = 4, the
detector's curves at the loop's band and N for every code on one phase grid, code 3's zero as each table's
phase 0), 2026-12-21, 20:16-20:37 UTC, the three corners side by side, and copied here. Bench model makes
them with benches/characterise.py: detector.csv and detector2.csv from benches/det_curve.sp
(doc/detector.md), the dead zones from benches/dzd_deadzone.sp (doc/deadzone.md), pumpq.csv and
pumpidle.csv from benches/cp_lead.sp (the charge through pfd, dzd and cp against the lead beyond each
side's narrow window, at three levels of the control window; design review H11, H12), the noise tables
isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv from benches/ringnoise.py. The pump's tables came out
the same as those made at commit 799f30e.

They feed the logic bench (tb/) and model/trimgen, which writes rtl/blu_trim.svh from them (`make -C model
trim`, trim_misses = 0; TRIM_PW now 2 for band offsets -4 and -3, 3 for -2 to +1, 5 for +2 and +3), and
model/tests/mklean.py, which writes tests/cases/model/lean.

Dead zone at each corner, from the dead-zone deck (inputs through the reference driver, bias from the bias
block, comparisons at 125 MHz, both sides; trap):

| corner | narrow up (ps) | narrow dn (ps) | wide up (ps) | wide dn (ps) | aup flag from (ps) | adn flag from (ps) |
|---|---|---|---|---|---|---|
| tt | 11.51 | 10.55 | 216.86 | 216.06 | 3.08 | 2.50 |
| ss | 14.52 | 13.01 | 218.82 | 217.15 | 4.54 | 3.69 |
| ff | 9.51 | 8.59 | 218.84 | 218.14 | 2.49 | 2.46 |
