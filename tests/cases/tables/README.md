# Block tables at tt, ss and ff

Generated files: made on 2026-12-21 (07:08-07:25 UTC) from the blocks of commit 763ffd9 (vmid near the
control window's middle) and its characterisation (the dead-zone ladder on both sides in 0.5 ps steps:
dz_narrow_dn_s, dz_flag_min_up_s, dz_flag_min_dn_s), by
`python3 benches/model.py --corner C --tables-only --out DIR --dir RUN` for C = tt, ss, ff (side by side),
then copied here. They feed the logic bench (tb/) and model/trimgen, which writes rtl/blu_trim.svh from them
(`make -C model trim`, trim_misses = 0), and model/tests/mklean.py, which writes tests/cases/model/lean;
bench model measures its own tables at each corner in every sign-off run.

The noise tables isf.csv, ringnoise.csv, detnoise.csv and noiseop.csv in each folder were made on
2026-12-21 from the same blocks by bench model's own step, and again by `python3 benches/ringnoise.py --corner C --tables tests/cases/tables/C
--dir build/runs/ringnoise-C` (the ring's ISF and .noise decks at that folder's det_band and det_vctl_v,
benches/ringnoise.py); model/blumodel reads them for the jitter.

Dead zone at each corner (narrow window's edge, and the passed pulse beyond it that sets the flag; each
within 0.5 ps):

| corner | window up (ps) | window dn (ps) | aup: dz_flag_min_up_s (ps) | adn: dz_flag_min_dn_s (ps) |
|---|---|---|---|---|
| tt | 10.5 | 9.5 | 1.0 | 1.0 |
| ss | 13.0 | 12.0 | 1.5 | 1.0 |
| ff | 8.5 | 8.0 | 1.0 | 0.5 |

The ring, pump and divider tables are the same as the previous set's; the detector tables moved in their
last digits; the narrow window, 12 / 16 / 12 ps in 4 ps steps before, is now read in 0.5 ps steps.
