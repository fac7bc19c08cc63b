# Block tables at tt, ss and ff

Generated files: bench model's own tables from `signoff run --only spec` on commit 1589912 (the static
reference divide-by-2 and the gated dead-zone detector), 2026-12-21, 14:53-15:41 UTC, copied here from the
run's spec/model/C/tables. Bench model makes them with benches/characterise.py, as
`python3 benches/model.py --corner C --tables-only --out DIR --dir RUN` does by hand. They feed the logic
bench (tb/) and model/trimgen, which writes rtl/blu_trim.svh from them (`make -C model trim`, trim_misses =
0, the trim unchanged), and model/tests/mklean.py, which writes tests/cases/model/lean.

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

pumpq.csv and pumpidle.csv (the pump's charge per passed pulse and its idle currents, design review H11,
H12) were added afterwards, 2026-12-21, by benches/cp_charge.py's measure() at commit 4a153c2 (blocks/cp.sp,
lpf.sp and bias.sp as at 1589912), at three levels of each folder's own control window (vctl_lo_v,
vctl_hi_v of blocks.csv), one corner at a time:

    python3 -c "import sys; sys.path.insert(0, 'benches'); import spice, cp_charge; \
      b = dict(l.strip().split(',', 1) for l in open('tests/cases/tables/C/blocks.csv')); \
      run = spice.Run('cp_charge', ['--corner', 'C', '--dir', 'build/cp_charge_C'], cells=['cp', 'lpf', 'bias', 'gmcell']); \
      cp_charge.measure(run, 'tests/cases/tables/C', window=(float(b['vctl_lo_v']), float(b['vctl_hi_v'])))"

Idle current into the junction: 0.45 nA at tt, 23.4 nA at ss (105 C), -0.02 nA at ff, mid-window.

Bench model's own table step, which now calls benches/cp_charge.py (`python3 benches/model.py --corner C
--tables-only --out build/tables_C --dir build/run_C`, commit 9fe2b3e, 2026-12-21, 10-12 minutes a corner)
made every table of each folder again byte for byte, pumpq.csv and pumpidle.csv included; only noiseop.csv's
run times (decks_cpu_s, decks_wall_s) differ.
