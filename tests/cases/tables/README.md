# Block tables at tt, ss and ff

Made on 2026-12-20 from the blocks of commit 05e260e (the pump with sram switches) and the
characterisation committed with these tables, by
`python3 benches/model.py --corner C --tables-only --out DIR --dir RUN` for C = tt, ss, ff (one run a
corner, side by side), then copied here. They feed the logic bench (tb/) and model/trimgen, which writes
rtl/blu_trim.svh from them; bench model measures its own tables at each corner in every sign-off run.
