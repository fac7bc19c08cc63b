# Block tables at the corners and the ends of the ranges

Generated files: bench model's own tables with every pulse code, one folder a point, made by
`python3 benches/model.py --corner P --at vdd=V --at temp=T --tables-only --all-codes --out DIR` (ff_v0700_t25_rctyp
also with `--at rscale=1.0 --at cscale=1.0`) on the code of the commit that adds them, 2026-12-23,
20:02-20:44 UTC, all fourteen side by side, and copied here. Bench model makes them with
benches/characterise.py and benches/ringnoise.py (doc/detector.md, doc/deadzone.md, doc/pump.md). The
detector's tables hold every band the model's search picks at that point for N = 16..20, each at two vctl.

tt, ss and ff are the specification's three corners. A folder named P_vVVVV_tTT is process P at supply V
and temperature T with that process corner's passives (rscale = cscale = 1.15 at ss, 0.85 at ff);
ff_v0700_t25_rctyp has ff devices with nominal passives (design review J3's point between the corners).

They feed model/trimgen, which writes rtl/blu_trim.svh from every folder here (`make -C model trim`:
trim_misses = 0; TRIM_PW 2 for band offset -4, 3 for -3 to +3, 4 for +4 and +5), the logic bench (tb/,
tt, ss and ff) and model/tests/mklean.py, which writes tests/cases/model/lean.

Conditions and dead zones (the dead-zone deck: inputs through the reference driver, bias from the bias
block, comparisons at 125 MHz, both sides; trap), in ps:

| folder | devices | vdd (V) | temp (C) | passives | narrow up | narrow dn | wide up | wide dn | aup flag from | adn flag from |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | ff | 0.735 | 0 | x0.85 | 9.51 | 8.59 | 218.84 | 218.14 | 2.49 | 2.46 |
| ff_v0665_t0 | ff | 0.665 | 0 | x0.85 | 10.51 | 9.55 | 215.92 | 215.16 | 3.03 | 2.49 |
| ff_v0665_t105 | ff | 0.665 | 105 | x0.85 | 11.50 | 10.53 | 209.08 | 208.28 | 3.04 | 2.52 |
| ff_v0700_t25_rctyp | ff | 0.700 | 25 | x1.00 | 10.50 | 9.54 | 248.09 | 246.17 | 2.50 | 2.48 |
| ff_v0735_t105 | ff | 0.735 | 105 | x0.85 | 11.00 | 9.55 | 213.15 | 211.31 | 2.53 | 2.47 |
| ss | ss | 0.665 | 105 | x1.15 | 14.52 | 13.01 | 218.77 | 217.15 | 4.54 | 3.69 |
| ss_v0665_t0 | ss | 0.665 | 0 | x1.15 | 13.51 | 12.05 | 222.79 | 222.24 | 4.10 | 3.66 |
| ss_v0735_t0 | ss | 0.735 | 0 | x1.15 | 12.01 | 11.03 | 221.88 | 221.07 | 3.61 | 2.55 |
| ss_v0735_t105 | ss | 0.735 | 105 | x1.15 | 13.53 | 12.03 | 219.95 | 218.11 | 3.53 | 3.09 |
| tt | tt | 0.700 | 25 | x1.00 | 11.51 | 10.55 | 216.86 | 216.06 | 3.08 | 2.50 |
| tt_v0665_t0 | tt | 0.665 | 0 | x1.00 | 11.51 | 10.54 | 217.86 | 217.37 | 4.12 | 3.04 |
| tt_v0665_t105 | tt | 0.665 | 105 | x1.00 | 13.01 | 11.54 | 213.00 | 212.34 | 3.53 | 3.06 |
| tt_v0735_t0 | tt | 0.735 | 0 | x1.00 | 10.51 | 9.56 | 218.78 | 218.11 | 3.02 | 2.47 |
| tt_v0735_t105 | tt | 0.735 | 105 | x1.00 | 12.01 | 10.53 | 215.04 | 214.25 | 3.05 | 3.01 |
