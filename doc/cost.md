# Run cost of the block tables

`all_tables` in benches/characterise.py measures one corner's block tables on transistors; bench model
and bench agree both start with it. This page records where its time goes, what was cut, and how far the
tables moved. The tables keep their files, columns and meaning.

## Parts

Wall seconds / ngspice CPU seconds, as `all_tables` logs them.

| part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pump_window | 3/3 | 2/2 | 2/2 | 1/1 | 3/3 | 3/3 |
| ring | 178/175 | 141/134 | 237/232 | 155/152 | 158/155 | 138/132 |
| detector | 148/147 | 418/415 | 127/125 | 311/308 | 151/149 | 458/454 |
| divider | 67/67 | 63/62 | 61/60 | 43/43 | 55/54 | 84/83 |
| deadzone | 95/94 | 44/44 | 85/85 | 31/31 | 85/81 | 36/36 |
| all | 491 | 668 | 512 | 541 | 452 | 719 |

Before: bench model in the sign-off run of commit ca80cc1 (`python3 benches/model.py` under signoff,
2026-12-20 16:10-16:20 UTC, all cores busy). After: `python3 benches/model.py --corner C --tables-only
--out DIR`, 2026-12-20 18:37-18:50 UTC for tt and ff and 18:08-18:18 UTC for ss (the same decks; the ring
then read its period from p1 - n1's rising crossings only), two corners side by side beside other work
(load average about 5 on 8 cores). A later ss run (18:48 UTC; ring 190 s) stopped in det2_whole, whose
operating point fails for its vctl anywhere in 0.350-0.351 V with 1 TOhm shunts; it converges at 0.352 V,
or with 1 GOhm shunts, which would leak too much for a charge deck.

The ring, pump and dead-zone parts are the ones cut here. The detector part grew in the meantime with a
second detector curve (detector2.csv, decks det2_pre and det2_whole, about 200 s at tt by themselves),
which is why all_tables did not shrink.

## Decks at tt

ngspice's own analysis time; time points are the raw file's rows.

| deck | before: ns / step / points / s | after: ns / step / points / s |
|---|---|---|
| pump (DC sweep) | - / - / 141 / 2.5 | - / - / 141 / 2.3 |
| ring, 16 bands | 249.5 / 4 ps / 63488 / 160.9 | 250.4 / 4-8 ps / 35350 / 102.4 |
| ring, detector's band at 2 ps | 14.1 / 2 ps / 7119 / 15.8 | 13.4 / 2 ps / 6757 / 15.3 |
| ring, bands 0 and 15, first hold at 2 ps | - | 6.6 / 2 ps / 3336 / 6.3 |
| deadzone (charge per comparison, r2) | 5.8 / 2 ps / 3198 / 32.4 | dropped |
| r2 | - | 5.8 / 2 ps / 3019 / 3.8 |
| dz_ladder | 20.0 / 2 ps / 10877 / 62.4 | 8.0 / 2 ps / 4420 / 40.0 |
| det_pre, det_scale | 37.1 / 2 ps / 19903 / 85.3 | 37.1 / 2 ps / 19913 / 92.3 |
| det_whole | 15.8 / 2 ps / 8491 / 62.5 | 28.9 / 2 ps / 15426 / 119.7 |
| det2_pre, det2_whole | - | 51.7 / 2 ps / 27423 / 205.2 |
| divider | 19.9 / 2 ps / 10202 / 67.1 | 19.9 / 2 ps / 10232 / 62.4 |
| all | 488.9 s | 649.8 s |

Time points are the measure to trust here: det_scale, unchanged at 7522 points, took 26.1 s before and
35.3 s after, so the shared machine ran about a third slower per point in the later run. By points, the
ring's decks fell from 70607 to 45443 (36 %) and the dead zones' from 14075 to 7439 (47 %).

A ring band's time goes into its 69 transistors: 93 % of the analysis is matrix load, at 3.8-4.3 Newton
iterations a time point (4-8 ps) and 0.4-0.7 ms an iteration (`.options acct`, bands 9 and 15 at tt). The
mixed decks cost 5-10 ms a point.

## What was cut

**Ring.** Every band but the fastest now runs at the longest step up to 8 ps that keeps 20 points a cycle
at the top of the band above (band 15 at 4 ps; at tt bands 14-11 at 5.7-7.3 ps and 10-0 at 8 ps): 44 %
fewer time points. The trapezoidal method's error grows as (f h)^2, 0.1-0.5 % at 8 ps, and the correction
to the 2 ps decks' frequency now follows the step: c (h^2 - (2 ps)^2) / (h_c^2 - (2 ps)^2) from the
detector's band, which runs at 2 ps as before. That law gave the measured c at 8 ps from the one at 4 ps
within 6 % (bands 0, 9, 15 at tt at 2, 4, 6 and 8 ps). c also drifts with the band (band 0's is 14 % under
band 9's at tt), so bands 0 and 15 run their mid-window hold at 2 ps too, and every band's c is scaled by
a ratio interpolated between those two and the detector's band (blocks.csv keys ring_step_scale_b0,
ring_step_scale_b15). Below about 14 points a cycle the ring's start does not converge: band 15 at 8 ps at
ff and at 10 ps at tt stopped with "timestep too small" at 0.2-0.35 ns.

At 7-8 ps a period read from the rising crossings of p1 - n1 alone scattered by up to +-300 ppm, because
a crossing's error depends on where it falls on the step grid. Each hold's period is now fitted to the
rising and falling crossings of all three tap pairs, with an offset for each; that brought the scatter to
the reference's at 4 ps (table below).

Holds were left as they were. Holds sized per level from the band above (2.8 periods of each level rather
than of the slowest) left some levels with two rising edges and ran those bands twice, for no gain; the
start-up hold stays at 2 ns, since the ring's period still creeps by 0.1 ps (400 ppm) until 2.9 ns after
t = 0 and a shorter one would move the mid-window point.

**Dead zones.** The charge-per-comparison deck gave only the dz_*_q_* rows of blocks.csv, which nothing
reads (the model takes dz_narrow_s, dz_wide_s and r2_delay_s); it is gone, with those rows and the
duplicate dz_*_pass_s rows, and the reference divide-by-2 has a 5.8 ns deck of its own. The ladder keeps
its leads, slots and order but stops after the ninth wide lead (the window passes at the eighth, 205 ps,
at every corner); a window beyond it runs the rest in a second deck, after the two leads before it again
(checked at tt by stopping the first deck at the fifth lead: 205 ps). The order matters: the wide window's
RC has not recovered from one comparison when the next comes 0.8 ns later. At tt, 205 ps passes after a
175 or 190 ps lead and fails from rest (2 ns between comparisons), where 220 ps passes; a coarse-then-fine
ladder read 220 ps.

**Operating point.** `rshunt=1e12` joins the mixed decks' options. With the new ring table the detector's
band point moved by 0.05 mV, the code-scale deck's common mode by 0.3 mV, and that deck's operating point
failed at tt (source stepping failed; the pulser's dynamic nodes have no DC path). 1 TOhm from every node,
under 1 pA, lets it converge.

## How far the tables moved

Against tests/cases/tables (made at commit 78170be from the same blocks as the sign-off run above). The
ring rows come from ring_table alone with the code as it stands (by hand, 2026-12-20 18:31-18:37 UTC; the
full runs give the same ring.csv); the other rows from full runs of 18:08-18:30 UTC, before blocks/cp.sp
changed (its new sram switches moved the pump by 4 % in the later runs).

| table | tt | ss | ff | use tolerates |
|---|---|---|---|---|
| ring, worst in the control window | 224 ppm (band 15) | -270 ppm (band 11) | 901 ppm (band 15); -111..+67 ppm in bands 0-3 | 0.1 % |
| ring, rms in the control window | 63 ppm | 69 ppm | 276 ppm | |
| pump, every column in the window | 0 | 0 | 0 | 1 % |
| dz_narrow_s, dz_wide_s | 0, 0 | 0, 0 | 0, 0 | 2 ps |
| r2_delay_s | under 0.001 ps | under 0.001 ps | 0.002 ps | 1 ps |
| div_delay_s, div_first_extra_s | -0.009, -0.006 ps | +0.018, +0.001 ps | -0.026, -0.031 ps | 1 ps |
| detector K_d, codes 0-7 | 0.05 % | 0.00 % | 0.30 % | 2 % |

The reference ring table is not the 2 ps frequency either. Against 2 ps runs of the same bands with the
reference run's holds (by hand, 2026-12-20), in the control window:

| band | reference | after |
|---|---|---|
| tt band 0 | +11..+42 ppm | -26..+10 ppm |
| tt band 9 | -2..+4 ppm | -6..+56 ppm |
| tt band 15 | -249..-40 ppm | -26..+37 ppm |
| ff band 1 | -14..+21 ppm | -23..+34 ppm |
| ff band 5 | -66..-10 ppm | -39..+62 ppm |
| ff band 6 | -69..+16 ppm | -63..+91 ppm |
| ff band 15 | -888..-539 ppm | -25..+59 ppm |

The largest moves against the reference are at band 15 (tt, ff), where the reference was off.

## Model figures

`model/blumodel --tables` on the reference tables with only ring.csv replaced by the new one (by hand,
2026-12-20): bw_mhz and peaking_db stay within 1 % at every corner and N. lock_us and relock_ns moved
by more than one step in seven cases: tt relock_ns -1 % at N = 16 (+2 steps), lock_us at N = 19 (+2),
relock_ns +1 % at N = 20 (194 to 135 ns); ss relock_ns -1 % at N = 16 (+6), +1 % at N = 17 (491 to 444 ns),
-1 % at N = 18 (+2); ff lock_us at N = 19 (-2). A step is one reference cycle, 4 ns (3.96 ns after the
+1 % step).

These two figures cannot be held for any change of the ring table. On the reference tables, scaling every
ring frequency by 1 +- 5e-6 moves ss relock_ns -1 % at N = 16 from 424 ns to 400 or 465 ns and +1 % at
N = 17 from 491 ns to 436 or 531 ns; +25 ppm moves tt lock_us at N = 19 by two steps; +-50 ppm at ff
flips the band the search picks for N = 17 (band 1 to 0) and its bw_mhz from 20.2 to 19.2 MHz (by hand,
2026-12-20). That is less than the reference's own error against 2 ps runs.

## Second round

The detector and divider parts were cut, and all_tables now runs at ss. The ring, pump and dead-zone
parts are as the first round left them.

**ss.** det2_whole's operating point failed at ss for its vctl in 0.350-0.351 V: the pulser's delay-trim
nodes k0-k2 float when their code bit is off. The whole-detector and code-scale decks now hold the
pulser's state with ref low (PUL_IC) while the operating point is solved, as R2_IC does for the
divide-by-2; no shunt is added. The deck of the failed run (vctl 0.350481 V) then solves its operating
point in 0.6 s.

**What was cut.**

| deck | before: ns / points | after: ns / points | what changed |
|---|---|---|---|
| det_pre | 23.7 / 12391 | 13.0 / 6775 | 12 walk cycles, not 24: the held zero moved by 0.006 rad, the held common mode by 4-6 mV |
| det_scale | 13.4 / 7522 | 13.4 / 7522 | - |
| det_whole | 28.9 / 15426 | 24.3 / 13114 | cycles of 0.8 ns (as det_scale), not 1.2 ns: 5 ring periods a cycle, not 6 |
| det2_pre | 21.6 / 11370 | 12.0 / 6286 | 12 walk cycles, not 24 |
| det2_whole | 30.1 / 16053 | 22.1 / 12044 | 0.8 ns cycles |
| divider | 19.9 / 10232 | 17.4 / 9018 | 2N + 33 ring periods after div_rst's fall, not 2N + 44 (the first rise comes after 29 at every corner); a deck without two rises reruns at 2N + 44 |
| detector and divider | 72994 | 54759 (-25 %) | |

Time points at tt, "before" from the first round's run (/tmp/cost/full_tt, 18:37-18:48 UTC), "after" from
the final run below.

Two cuts were tried and dropped. Placing the second curve's phases about the first curve's lock point
estimate, with a pre-run of 8 cycles that gave only the ring's edges, moved its points near zero by up to
0.045 rad; the table's chord between points then differed from the uncut one by up to 12 % of a 60 aC
charge at -0.04 rad, and its slope over +-0.05 rad by 6 % (ff). The divider run inside det_whole (its
input inverters in place of p2/n2's loads) did not save time: that deck's time per point rose by about
the divider deck's own (tt, 19:38-19:47 UTC: det_whole 198 s with the divider, against 84 s and a 38 s
divider deck apart at 19:29-19:36).

**Parts.** Wall seconds / ngspice CPU seconds, as `all_tables` logs them.

| part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pump_window | 2/2 | 2/2 | 2/2 | 2/2 | 3/3 | 3/3 |
| ring | 141/134 | 156/149 | 190/182 | 203/194 | 138/132 | 142/136 |
| detector | 418/415 | 270/269 | stopped | 252/250 | 458/454 | 273/271 |
| divider | 63/62 | 72/71 | - | 66/65 | 84/83 | 74/73 |
| deadzone | 44/44 | 44/43 | - | 38/38 | 36/36 | 44/44 |
| all | 668 | 544 | - | 561 | 719 | 536 |

Before: the first round's runs (above; ss stopped in det2_whole after ring 190 s and the detector's
first curve). After: the final runs, `python3 benches/model.py --corner C --tables-only --out
/tmp/cost2/final_C --dir /tmp/cost2/run_final_C` for C = tt, ss, ff, side by side, 19:57-20:07 UTC
2026-12-20; load average 3.0 (these three runs; 8 cores). The per-point cost varied by up to 2x between
runs of the same deck in this hour (det_pre at tt: 2.9 ms a point at 19:30, 5.8 ms at 19:49, same load
average), so the points are the measure to trust. The same decks, except det2_pre at 8 walk cycles (now
12), ran at tt in 435 s (19:29-19:36 UTC, three corners side by side: pump_window 2, ring 148, detector
212, divider 38, deadzone 35). The uncut detector part at ss, run alone at 20:08-20:16 UTC for the
comparison below, took 402 s.

**How far the tables moved.** Final tables against the uncut code at the same corner: at tt and ff the
first round's runs (/tmp/cost/full_C, 18:37-18:50 UTC, the same blocks, without PUL_IC); at ss, where that
code stopped, the uncut detector and divider with PUL_IC on the final run's ring table (/tmp/cost2/uncut_ss,
20:08-20:16 UTC). Charges of code 3, each table interpolated linearly in phase as the model does; the other
codes are scaled copies of it and move alike.

| figure | tt | ss | ff | use tolerates |
|---|---|---|---|---|
| detector.csv, 0.2-0.3 rad either side, worst | 0.56 % | 1.36 % | 0.28 % | 2 % |
| detector.csv, +-0.05 and +-0.1 rad, worst | 1.65 % | 4.01 % | 0.97 % | 2 % |
| detector.csv, slope over +-0.05 rad | -0.03 % | +0.57 % | -0.84 % | 2 % |
| detector2.csv, 0.2-0.3 rad either side, worst | 0.38 % | 0.56 % | 0.52 % | 2 % |
| detector2.csv, +-0.05 and +-0.1 rad, worst | 0.70 % | 1.37 % | 3.14 % | 2 % |
| detector2.csv, slope over +-0.05 rad | +0.17 % | -0.69 % | +3.03 % | 2 % |
| lock_phase_rad, lock_phase2_rad | -0.0001, +0.0001 rad | -0.0023, +0.0000 rad | -0.0003, -0.0010 rad | 0.01 rad |
| div_delay_s, div_first_extra_s | -0.034, -0.009 ps | +0.087, +0.086 ps | +0.074, +0.021 ps | 1 ps |
| div_first_edges | 29, 29 | 29, 29 | 29, 29 | equal |
| pul_start_s | -0.001 ps | +0.001 ps | -0.008 ps | 1 ps |
| ring.csv, pump.csv | identical | identical | identical | |

The phases of the cut tables' points moved by 0.007-0.03 rad against the uncut ones (the shorter walk's
lock point estimate, 0.006 rad, and the shorter cycles' placement). Near zero the charge bends between
points 0.03-0.04 rad apart, so a table's chord there depends on where its points fall: at ff the cut
tables' points near zero lie 2-5 % (1-3 aC) beyond the uncut tables' chords, in both curves, while points
that fall within 0.01 rad of an uncut one agree within 0.3-1.5 %. That is the uncut table's own
resolution near zero; the second curve at ff is over 2 % by it (3.1 % at -0.05 rad), and points at
+-0.015 rad in DET_PHASES might hold it (two cycles, about 2 ns a curve; not tried). At ss the first
curve moved as a whole by about 3 aC near zero (+4.0 % at -0.05 rad, +3.4 % at +0.05 rad, its slope by
+0.6 %): its zero moved by 0.0023 rad, which the phase axis takes up as lock_phase_rad.

`model/blumodel --tables` (by hand, 2026-12-20), bw_mhz for N = 16..20:

| tables | tt | ss | ff |
|---|---|---|---|
| uncut | 20.03, 19.43, 22.36, 23.91, 22.95 | 17.26, 18.19, 20.46, 18.39, 18.83 | 18.78, 19.72, 21.18, 22.21, 23.52 |
| final (cut) | 20.05, 19.36, 22.31, 23.97, 22.76 | 17.10, 18.01, 20.32, 18.46, 18.82 | 18.95, 19.76, 21.13, 22.14, 23.57 |
| tests/cases/tables (committed) | 19.33, 17.95, 20.71, 22.47, 20.83 | 16.99, 17.90, 20.22, 18.23, 18.62 | 20.04, 20.24, 21.27, 22.22, 23.42 |

The committed tables of that day predated the second detector curve and the pump's sram switches; the
final (cut) tables above are now tests/cases/tables (commit 68fe5fd).

## The sign-off run

`.ci/run` in a clean clone of commit e57c0ea (2026-12-20, 20:20-21:17 UTC, one other ngspice run beside it
most of the time): 56.9 min on 8 cores, 200.7 core-minutes of user CPU; spec 2335 s, faults 1004 s.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 177 / 162 s | 203 / 190 s | 166 / 163 s |
| model | 534 s | 574 s | 517 s |
| loop | 1622 s (9.37 s/ns) | 1594 s (9.16) | 1602 s (9.29) |
| agree | over its 30-minute time-out | the same | the same |

Bench agree at tt spent 8.5 min on the tables, 2.2 min on the reference-driver deck and three lean phase
runs, 4.6 min on the two check runs (140 s of ngspice each), and its deck had reached 93 of its 156 ns
(9.4 s of CPU a ns) when the 30-minute time-out stopped it at 20:54:51 UTC: the whole bench needs about
40 min on a loaded machine. Its cost and the loop deck's, about 9 s of
CPU a simulated ns on a loaded machine against the 6 of architecture section 9, are what stands between
the sign-off and its 35 minutes.

## The whole deck: where its time goes

The loop deck of the clean-clone sign-off of commit 86be663 (build/signoff/blusampler/spec/loop/tt/loop.sp,
N = 20, band 11) run again for its first 10 ns with `.options acct` added, alone and then six variants side
by side, one thread each (2026-12-20, 23:45-23:55 UTC, 8 idle cores before the runs):

| figure | value |
|---|---|
| BSIM-CMG devices (ring 56, divider 118, detector 95, FLL 130, bias 24, outbuf 14, reference driver and spine 6) | 444 |
| circuit equations | 1194 |
| time points a ns (maximum step 2 ps) | 515 (1.3 % rejected) |
| Newton iterations a time point | 3.31 |
| load time (device evaluation) / factor / solve / truncation, share of the analysis | 89 / 5.5 / 1.4 / 2.7 % |
| load time an iteration / a device evaluation | 5.25 ms / 11.8 us |
| CPU a simulated ns, transient only | 10.0 s |

The deck's cost is the product 444 devices x 3.31 iterations x 515 points a ns x 11.8 us. The linear
solver is not where it goes, so KLU gains nothing; the device evaluation is the kit's compiled BSIM-CMG,
which the sign-off loads as it is.

Solver options, each on the same 10 ns (iterations, time points, transient CPU):

| options (with method=trap) | iterations | points | rejected | CPU s |
|---|---|---|---|---|
| chgtol=1e-17 reltol=4e-3 (the benches') | 17032 | 5145 | 69 | 100.5 |
| reltol=1e-2 | 16383 | 5046 | 0 | 101.6 |
| reltol=4e-3 abstol=1e-10 vntol=1e-5 | 16755 | 5137 | 63 | 102.9 |
| reltol=4e-3 abstol=1e-9 vntol=1e-4 | 16355 | 5115 | 48 | 96.0 |
| chgtol=1e-16 reltol=4e-3 | 16741 | 5046 | 0 | 95.6 |
| reltol=1e-3 | 21894 | 6523 | 828 | 127.2 |
| chgtol=1e-17 reltol=4e-3 klu | 17033 | 5145 | 69 | 94.8 |

No option moves the cost by more than 5 %: the step sits at its 2 ps maximum (doc/stepcheck.md: 3 ps saves
16 % and moves the edges by 10 ps, 4 ps stops), and a time point takes about three iterations however loose
the tolerances, which is near Newton's floor of two (a prediction and one check).

Nor does any block slow the others' convergence. With the frequency loop's pfd, dzd and cp emptied (116
devices fewer) the same 10 ns took 73.3 s with 17036 iterations, 27 % less time for 26 % fewer devices; with
the divider's four 2/3 cells emptied (96 fewer), 80.9 s and 16795 iterations (same runs, same hour).

So the deck's CPU a simulated ns follows its device count. The first 10 ns above (the start, with the
frequency loop's pulses and the capture) cost 10.0 s/ns; whole runs of 150 ns have read 6.65 s/ns on a
quieter machine (doc/loop.md, run cost), 7.49 / 7.74 s/ns at ss / ff with two to four runs beside them
(bench loop, `signoff sim signoff/blusampler.toml loop --corner ss` and ff, 2026-12-21 01:25-01:50 UTC) and
9.2-9.4 s/ns in the sign-off, where every core is busy. Under that load the 6 s/ns of architecture section 9
needs about 290 devices, 155 fewer than today. Three routes have been tried against the deck's cost: the lean pulser (172 to 48
transistors), the maximum step (doc/stepcheck.md) and the solver options above. What is left is fewer
devices in the blocks themselves, which moves every block table and figure of the loop.

What that means for the sign-off: the six whole decks of bench loop and bench agree (150.5 and 156 ns) take
about 8,500 s of CPU, 142 core-minutes, before any table, lean run or fault; bench agree's deck alone is
about 24 minutes of one core, so the spec benches cannot end inside 35 minutes whatever else is cut.

## The sign-off run of commit ff359e9

`.ci/run` in a clean clone of commit ff359e9 (2026-12-21, 02:47-03:49 UTC, nothing else running): exit 0,
SIGNOFF OPEN, 61.5 min on 8 cores, 271.2 core-minutes of user CPU; spec 2654 s, faults 974 s (3 of 3). The
same commit's first run (afb86ab, 01:55 UTC) stopped bench loop at tt at its 30-minute time-out
(doc/failures.md); the time-out is now 40 minutes.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 161 / 145 s | 180 / 167 s | 155 / 154 s |
| model | 492 s | 555 s | 455 s |
| loop (search / start / deck, ngspice CPU) | 1497 s (132 / 228 / 1131) | 1608 s (162 / 223 / 1215) | 1515 s (138 / 149 / 1222) |
| agree (start / checks / deck, ngspice CPU) | 2315 s (265 / 250 / 1318) | 2331 s (284 / 247 / 1269) | 2161 s (173 / 202 / 1272) |
| logic | 48 s | | |

The decks ran 7.5-8.1 s/ns in bench loop. The spec benches add up to about 13,900 s (232 core-minutes),
bench agree 6,800 s of it and bench loop 4,600 s; the other 39 core-minutes of the run are the faults (the vco
bench at six points, the model bench at three corners, the logic bench) and .ci/run's builds and tests. Bench agree, 36-39 minutes a corner, sets
the spec benches' 44 minutes, and the model bench's fault the faults' 16.


## The sign-off run of commit ea333e1

`.ci/run` in a clean clone of commit ea333e1 (2026-12-21, 08:52-09:38 UTC): exit 0, SIGNOFF OPEN, 45.4 min
on 8 cores, 186.0 core-minutes of user CPU and 1.6 of system; spec 1755 s (16 of 24 items), faults 924 s
(3 of 3). For its first 20 minutes two one-core runs (make wireload2x's buffer and block decks, make
crossings' block decks) ran beside it.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 94 / 90 s | 106 / 98 s | 90 / 90 s |
| model (tables, ISF and noise decks, model) | 461 s | 493 s | 478 s |
| loop | 1038 s | 1019 s | 1023 s |
| agree | 1350 s | 1286 s | 1297 s |
| buffer (64 seeds) | 369 s | 417 s | 265 s |
| logic | 30 s | | |

The whole deck ran 4.4-4.6 s of CPU a simulated ns in bench loop and 3.8-4.4 in bench agree, under the aim
of 6, against 7.5-9.4 in the earlier runs; since then the decks changed in their start and options and the
machine's load differed, and which share each has was not measured. Bench agree, 21-23 minutes a corner, still sets the spec benches'
29 minutes, so the 35-minute aim is missed with the faults' 15 after it.

## The sign-off run of commit 7711c63

`.ci/run` in a clean clone of commit 7711c63 (2026-12-21, 12:36-13:46 UTC): exit 0, SIGNOFF OPEN, 69.7 min
on 8 cores, 322.1 core-minutes of user CPU and 4.5 of system; spec 2904 s (21 of 24 items), faults 1206 s
(4 of 4). Two one-core ngspice runs of other work ran beside it for most of its spec part, and it added
bench flow and its fault.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 103 / 97 s | 122 / 114 s | 100 / 97 s |
| model | 605 s | 632 s | 646 s |
| loop | 1996 s | 1913 s | 1952 s |
| agree | 2383 s | 2340 s | 2298 s |
| buffer (64 seeds) | 528 s | 704 s | 619 s |
| logic | 66 s | | |
| flow | 1178 s | | |

The decks ran 8.2-8.5 s of CPU a simulated ns in bench loop and 7.2-7.8 in bench agree, against 3.8-4.6 in
the run of ea333e1 with the same decks (the loop's final deck now carries 13 supply ammeters, agree's none):
with eleven or more processes on 8 logical cores each ran about half as fast, which also raised the
core-minutes. The faults' part is set by bench flow under its fault (about 20 minutes of one core, detailed
routing most of it), where the model's fault takes about 11.

## The sign-off run of commit 1a49316

`.ci/run` in a clean clone of commit 1a49316 (2026-12-21, 13:52-14:49 UTC), with nothing else running on the
machine: exit 0, SIGNOFF OPEN, the same figures as the run of 7711c63, 57.2 min on 8 cores, 276.8
core-minutes of user CPU and 3.8 of system; spec 2221 s (21 of 24 items), faults 1141 s (4 of 4).

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 105 / 100 s | 130 / 113 s | 98 / 99 s |
| model | 504 s | 526 s | 513 s |
| loop | 1332 s | 1300 s | 1308 s |
| agree | 1758 s | 1686 s | 1717 s |
| buffer (64 seeds) | 396 s | 450 s | 359 s |
| logic | 39 s | | |
| flow | 960 s | | |

The decks ran 6.4-6.7 s of CPU a simulated ns in bench loop and 6.0-6.5 in bench agree, over the aim of 6
and above the run of ea333e1 (3.8-4.6) with eight benches side by side here as there; the lean search's
own decks, which carry no ammeter, took 97 s at ss against 71 s then, so the machine, not the decks, ran
slower. Bench agree, 28-29 minutes a corner, sets the spec part; bench flow under its fault, about 19
minutes, sets the faults' part.

## The sign-off run of commit 18014a4

`.ci/run` in a clean clone of commit 18014a4 (2026-12-21 22:36 to 2026-12-22 00:15 UTC), with nothing
else running on the machine: exit 0, SIGNOFF PASS, 99.3 min on 8 cores, 404.1 core-minutes of user CPU
and 2.8 of system; spec 3774 s (24 of 24 items), faults 2116 s (4 of 4). It misses the 90-minute limit
as well as the aims.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 111 / 101 s | 106 / 113 s | 88 / 94 s |
| model | 1326 s | 1261 s | 1446 s |
| loop | 1575 s | 1524 s | 1522 s |
| agree | 2674 s | 2558 s | 2512 s |
| buffer (64 seeds) | 382 s | 471 s | 404 s |
| logic | 50 s | | |
| flow | 1227 s | | |

Bench model's tables (wall s: ring, detector, dead zone, pump charge) took 99, 577, 145, 380 at tt; 126,
528, 142, 348 at ss; 85, 745, 134, 360 at ff; with the noise decks about 21-24 minutes a corner, where
the tables before the frequency loop's redesign took 8-9. The detector's curves for all eight codes on one
grid, the pump's charge against lead at three levels and the dead zone on trap are each measured rather
than scaled, and none of the three was made cheaper; bench agree makes the same tables again. Two things
set the wall time. First, the sign-off started its benches eight at a time in the order of the
specification's rows (vco, model, loop, agree, then buffer, logic, flow; not the configuration's order,
which lists loop before model), so bench agree at ff, the longest (42 minutes), started only at 22:58,
when bench model at tt ended, and the spec part took 63 minutes where its longest bench took 45. Second, the gm cell fault runs bench model
at three corners two at a time (tt and ss 23:40-23:57, ff 23:57-00:15), 35 minutes, beside bench flow
under its fault (18 minutes). Shorter table decks in bench model (which bench agree runs too) are the
next step; the run order is the sign-off's own and was not changed.

## Bench flow's run time

Bench flow (flow/flow.py) took 1227 s in the sign-off run of commit 18014a4, detailed routing most of it.
Two runs by hand side by side on 2026-12-22 from 06:52 UTC (`nice -n 5 python3 flow/flow.py --dir
/tmp/flowtime-B` on commit 124a230, whose flow/config.mk is the one before; `/tmp/flowtime-F` on commit
6b7a2e3), load average 2.5-6 on 8 cores, one core each. Seconds from stages.txt, which bench flow now writes;
wall and CPU agree within 1 % for every step.

| part | before (B), CPU s | after (F), CPU s |
|---|---|---|
| synthesis (1_*) | 25 | 25 |
| floorplan (2_*) | 40 | 41 |
| placement (3_*) | 75 | 76 |
| clock tree and hold repair (4_1_cts) | 35 | 34 |
| global route (5_1_grt), pin access in it | 140, 113 | 62, 30 |
| detailed route (5_2_route): pin access | 126 | 27 |
| detailed route: first three passes (violations after) | 333 + 299 + 185 (638, 74, 48) | 351 + 299 + 157 (743, 40, 30) |
| detailed route: passes on violations' tiles | 42 + 4 + 2 + 151 (enlarged tiles) | 36 |
| detailed route: the rest (loading, track assignment, checks) | 26 | 20 |
| fill, GDS, final report (5_3, 6_*) | 49 | 45 |
| power at typical (make run) | 9 | 9 |
| the bench (both make runs) | 1575 (wall 1576) | 1216 (wall 1218) |

What was cut: pin access, which searched each row's run of abutting cells as one group, now finds one free
site beside every cell and takes a fifth of the time in both routers; and the last two violations before
(M1 spacing at neighbouring pins), which took a pass on enlarged tiles, did not occur in runs F, 5 or the
fault's (doc/flow.md lists every trial). Routing signals on M2-M5 only (also in F) did not change the
passes' time. The figures moved within their margins: setup slack +0.593 to +0.586 ns, hold +0.019 to +0.018 ns (both
limits 0), no routing violation either way, power 0.285 to 0.291 mW at typical (limit 1.0), area 341 um2
both; the planted fault still gives −0.375 ns of setup slack.

What is left: the router's first pass leaves 570-750 violations on M2 at the cells' pins whatever the
utilisation (30, 40 or 55 %), density or signal layers, and the two passes after it reroute every net, so
about 800 s of one core on this machine stay in three whole passes; the ten-minute aim is not met. The
first pass cost 250-380 s on the same netlist as the machine's load changed, so a time limit needs room for
the slower figure: the flow as it was ran 1406 s (run 0, 05:37 UTC) and 1576 s (B) here, 1227 s in the
sign-off run.
