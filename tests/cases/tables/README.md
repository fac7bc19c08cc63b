# Block tables at tt, ss and ff

Generated files: bench model's own tables, `python3 benches/model.py --corner C --tables-only --out DIR
--dir RUN` on commit 1cc9b32 (the gm cell with its large-signal boost pair, review H17), 2026-12-21,
17:26-17:50 UTC, copied here from DIR. Bench model makes them with benches/characterise.py, as the spec
benches do. They feed the logic bench (tb/) and model/trimgen, which writes rtl/blu_trim.svh from them
(`make -C model trim`, trim_misses = 0; tt's code moved from pw 2 to pw 3 for offsets +1 to -2), and
model/tests/mklean.py, which writes tests/cases/model/lean.

The noise tables isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv come from the same run, by bench
model's step benches/ringnoise.py (the ring's ISF and .noise decks at that folder's det_band and
det_vctl_v); model/blumodel reads them for the jitter.

Dead zone at each corner, from the dead-zone deck (benches/dzd_deadzone.sp: inputs through the reference
driver, bias from the bias block, comparisons at 125 MHz, both sides):

| corner | narrow up (ps) | narrow dn (ps) | wide up (ps) | wide dn (ps) | aup flag from (ps) | adn flag from (ps) |
|---|---|---|---|---|---|---|
| tt | 11.50 | 10.55 | 215.70 | 215.16 | 3.01 | 2.55 |
| ss | 14.52 | 13.08 | 217.77 | 216.28 | 4.47 | 3.73 |
| ff | 9.52 | 8.58 | 217.86 | 217.12 | 2.48 | 2.47 |
