# Block tables at tt, ss and ff

Made on 2026-12-20 from the blocks of commit 05e260e (the pump with sram switches) and the
characterisation committed with these tables, by
`python3 benches/model.py --corner C --tables-only --out DIR --dir RUN` for C = tt, ss, ff (one run a
corner, side by side), then copied here. They feed the logic bench (tb/) and model/trimgen, which writes
rtl/blu_trim.svh from them; bench model measures its own tables at each corner in every sign-off run.

The noise tables isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv in each folder were made on
2026-12-21 from the same blocks by `python3 benches/ringnoise.py --corner C --tables tests/cases/tables/C
--dir build/runs/ringnoise-C` (the ring's ISF and .noise decks at that folder's det_band and det_vctl_v,
benches/ringnoise.py); model/blumodel reads them for the jitter.
