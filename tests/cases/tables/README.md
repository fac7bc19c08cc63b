# Block tables at tt, ss and ff

Made from the blocks of commit 78170be (2026-12-20) by
`python3 benches/model.py --corner C --tables-only --out tests/cases/tables/C` for C = tt, ss, ff
(one run a corner, side by side). They feed the logic bench (tb/) and model/trimgen, which writes
rtl/blu_trim.svh from them; bench model measures its own tables at each corner in every sign-off run.
