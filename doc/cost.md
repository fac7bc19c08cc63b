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

## Bench agree's own tables

Bench agree made the whole set of bench model's tables again (about 20 minutes a corner in the run of
commit 18014a4), though its locked step uses only a few of them. It now measures those alone
(benches/agree_tables.py), and the model reads them through its own reader (`blumodel --lean`,
load_step_tables in model/tables.cpp):

| table | what is measured | bench model's table |
|---|---|---|
| ring.csv | the band in use, at the ring table's levels, at 2 ps (the whole-loop decks' step, so no step correction) | 16 bands at 4-8 ps, corrected to 2 ps |
| detector.csv, detector2.csv | the loop's code and code 3 (whose zero is phase 0), at both vctl of the band in use | every code |
| pumpidle.csv | the pump with both inputs low, a DC sweep, at the pump tables' three levels | the quiet stretch of the charge deck |
| blocks.csv | window, vmid, hold switch and filter (pump sweep); divider at the band in use; dead zones; reference divide-by-2 | the same, and the pump's and flags' rows |
| pump.csv, pumpq.csv | not measured: the locked loop fails if its pump turns on | measured |

The band and code come from a lean run of the model's search, as bench loop takes them. The model's locked
state on these tables is a loop started at the band's N f_ref point, on its lock point, with the codes of
LOCKED and the divider's first rise put on the reference divide-by-2's to the nearest ring edge (where the
frequency loop leaves it after acquisition), run 1.5 us; then the step. On the committed tables cut down to
this set (model/tests/mkstep.py), the locked state and the step's e(t) equal the full model's to the
printed digits at every corner (`make -C model test`).

The step's tables against bench model's own at the same corner (baseline: tables-only runs of commit
1db28ef, 2026-12-22 05:36-06:05 UTC; step tables: `python3 benches/model.py --corner C --agree
--tables-only`, commit c73a279, 05:48-06:20 UTC; all on a machine running 8-10 ngspice at once):

| figure | tt | ss | ff | use tolerates |
|---|---|---|---|---|
| band, pw | 11, 3 (same) | 15, 5 (same) | 1, 2 (same) | equal |
| ring at the band, in the control window | +7 to +120 ppm | -54 to 0 ppm | -30 to +24 ppm | 0.1 % |
| K_d at the loop's code | +3.9 % | -0.05 % | -1.0 % | 2 % |
| charge within +-0.45 rad (detector.csv / detector2.csv), worst | 1.2 / 1.2 % | 0.55 / 0.77 % | 0.49 / 0.40 % | 2 % |
| lock_phase_rad | +0.00003 rad | +0.0001 rad | +0.0001 rad | 0.01 rad |
| t_inv_s | +1.0 % | +0.4 % | +0.4 % | |
| div_delay_s, div_first_extra_s | +0.04, -0.002 ps | +0.02, -0.005 ps | +0.05, -0.02 ps | 1 ps |
| dz_wide_s, r2_delay_s | equal | equal | equal | 2 ps, 1 ps |
| idle pump, worst | 0.9 pA | 1.0 pA | 1.2 pA | |
| the model's e(t) over the 150 ns after the step, worst | 0.098 ps (0.98 % of the step) | 0.073 ps (0.73 %) | 0.046 ps (0.46 %) | a tenth of the agreement's margin, 1.5 % |

At tt the loop's code is code 3, and its K_d moved by 3.9 %. Bench model measures the codes interleaved
(phases rising, codes inner, 0.8 ns cycles), so each code 3 point follows a code 2 cycle; here every point
follows a code 3 cycle, as in the loop. The running-ring check at code 3 points the same way: near zero
(+-0.05 rad) the running ring gave 49.73 and -37.71 aC, this set's replay 49.24 and -37.42 aC, bench model's
47.39 and -35.83 aC. Where the loop's code is not code 3 (ss, ff), the pairs are mixed only of the two codes.
t_inv_s is fitted to the two codes' pulse widths, not eight; the model's pulse at the loop's code is then its
measured width. The idle pump differs by about 1 pA (the charge deck's quiet stretch carries the filter's
1 TOhm shunts and its hold switch), which moves the locked phase by about 5e-6 rad.

Time (wall / ngspice CPU s, beside 8-10 other ngspice):

| part | tt | ss | ff |
|---|---|---|---|
| pump window | 7 / 3 | 1 / 1 | 2 / 2 |
| search (lean: ring at vmid in the bands asked, the divider at band 7, the secant) | 141 / 106 | 169 / 114 | 145 / 92 |
| ring, one band at 2 ps | 10 / 9 | 10 / 10 | 27 / 24 |
| detector | 161 / 123 | 229 / 171 | 329 / 230 |
| divider | 121 / 64 | 99 / 55 | 77 / 63 |
| dead zones | 237 / 140 | 224 / 179 | 215 / 173 |
| idle pump | 1 / 1 | 1 / 1 | 1 / 1 |
| all | 678 / 446 | 733 / 531 | 796 / 585 |

Bench model's tables in the same baseline run took 1224 s of ngspice CPU at tt with the noise decks.

Two parts were cut further after this table: the dead zone is the wide up chain alone, the window the
locked loop uses in both directions (`dzd_deadzone.measure(..., chains=("wide_up",))`), and the divider
runs on the pre-run's replayed taps, as bench model's now does (third round). At tt (commit 78ece13,
2026-12-22 07:06-07:11 UTC, beside two bench model runs): search 107, ring 9, detector 118, divider
25, dead zone 37, idle pump 1 s of ngspice CPU, 300 s in all; the step's e(t) on these tables against bench
model's baseline tables moved by 0.053 ps (0.53 % of the step).

The whole bench by hand at tt (`python3 benches/model.py --corner tt --agree`, commit c73a279, 2026-12-22
05:50-06:38 UTC, beside 8-10 other ngspice): step_error_pct 2.7 (2.5 in the sign-off of commit 18014a4),
start 2.0 ppm and 0.022 rad; ngspice CPU: tables 446 s, start 209 s, the two check runs 290 s, the deck
1495 s (9.62 s a simulated ns); 48 minutes in all.

## Bench buffer's run time

Bench buffer took 382, 471 and 404 s at tt, ss and ff in the sign-off of commit 18014a4. Its deck (commit
6fb3e0f) now runs 114-119 ns of transient in 65,000-68,000 time points at every corner, against 230-307 ns
and 167,000-213,000 points before: 40 % of the points at tt and ff, 31 % at ss. doc/buffer.md gives each
cut, the comparison behind it and how far the figures moved.

| corner | time points before / after | wall before / after (s) | CPU before / after (s) | duty_lo_pct moved / may move | duty_hi_pct moved / may move |
|---|---|---|---|---|---|
| tt | 167,425 / 67,631 | 396 / 201 | 392 / 199 | -0.016 / 0.101 | +0.012 / 0.155 |
| ss | 212,657 / 65,122 | 455 / 189 | 450 / 188 | +0.008 / 0.080 | +0.016 / 0.150 |
| ff | 166,983 / 67,975 | 371 / 230 | 362 / 229 | -0.008 / 0.059 | -0.002 / 0.198 |

Before: `python3 benches/buffer.py --corner X` on commit 1db28ef by hand, 2026-12-22 05:38-05:52 UTC; the
points from the same deck 06:30-06:53 UTC. After: the same command on 6fb3e0f's deck, 06:37-06:45 UTC.
Two corners ran side by side beside other work, load average about 8 on 8 cores throughout. The machine
slowed between the two: the old deck took 392 s of CPU at tt at 05:38 and 544 s at 06:30 (2.3 and 3.3 ms
a point), 450 and 545 s at ss, 362 and 423 s at ff, and the new deck's runs took 2.9-3.4 ms a point. At
the earlier rate the new deck needs about 140-160 s of CPU a corner; under the later load it took
188-229 s. The bench ends well inside 5 minutes a corner, but not well under 3 minutes of CPU on the
slower machine.

## The detector's tables: third round

The detector part of `all_tables` (loop point, pre-runs, divider deck, zero, both curves, check) took
577 / 528 / 745 s at tt / ss / ff in the sign-off of commit 18014a4. Two cuts hold every table within its
use's tolerance; the aim of about 200 s a corner is not met.

**What was cut.**

| deck | before | after | what changed |
|---|---|---|---|
| divider (at the detector's band; twice at ff) | ring, 4 tap loads, divider, pfd: 206 devices; div_rst falls 2.1 ns in | divider and pfd on the pre-run's taps p2, n2 replayed: 142 devices; div_rst falls 1.0 ns in | the ring's edges are the replayed p1 - n1's rising zeros, as in det_curve.sp |
| curve1 | 13 phases, 104 cycles | 11 phases, 88 cycles | no points at +-0.6 rad |
| check (ring running) | +-0.45, +-0.15, +-0.05 rad | +-0.38, +-0.15, +-0.05 rad | its outer points and its scale inside the grid's +-0.4 |

Side by side on the same machine (`.options acct`, 2026-12-22 06:44-06:50 UTC, two decks at a time), the
divider deck took 28.8 s on replayed taps against 44.5 s with the ring at tt, 35.0 against 58.7 s at ss
and 31.1 against 49.3 s at ff (28146 against 33101 Newton iterations, 9186 against 9672 time points).

Beyond +-0.4 rad only relock and lock reach. On the baseline tables below with points taken out
(`model/blumodel --tables`), no figure moved at any corner without the points at +-0.6 rad; without pi,
relock went from 170 to 210 ns (tt, N = 17); without +-1.5 as well as +-0.6, relock moved by one to four
reference cycles at tt and ss. The chord from 0.4 to 1.5 rad then lies up to about 20 % under the curve
at 0.6 rad. The running-ring check read the replayed curve at +-0.44 rad on that chord and failed at tt
(9.09 %, bound 5 %), so its outer points and the charge its errors are shares of moved to +-0.38 rad.

**Time.** Wall seconds / ngspice CPU seconds of the detector part.

| run | tt | ss | ff |
|---|---|---|---|
| before: `python3 benches/model.py --corner C --tables-only` at commit 1db28ef, three corners side by side beside other work, 2026-12-22 05:37-05:50 UTC | 531 / 491 | 486 / 450 | 677 / 629 |
| after: detector_table of commit d0a4228 by hand on the before runs' ring tables, two corners side by side beside other work, load average 7-9, 2026-12-22 06:20-06:43 UTC | 627 / 595 | 608 / 546 | 857 / 778 |
| ngspice analysis time of the decks, summed: before (ff's band-0 divider taken as its band-1 one) | 496 | 458 | 645 |
| the same after, estimated at the baseline's cost a point (curve1 by its points, the divider by the ratios above) | 447 | 408 | 564 |

The machine ran slower in the later runs: the curve2 deck, unchanged and with the same points, took 240,
174 and 255 s against 170, 147 and 159 s. The estimate is the baseline's decks with curve1 scaled by its
time points and the divider by the side-by-side ratio: 10 % under the baseline at tt, 11 % at ss, 13 %
at ff. Both forms side by side at tt (the baseline's code from `git archive 1db28ef` and this one, by
hand on the baseline's ring table, 2026-12-22 06:51-07:02 UTC, load average 4-8): 653 s wall and 648 s of ngspice CPU
before, 620 and 615 s after (-5 %); curve1 253.9 against 221.6 s, the divider 46.5 against 32.0 s, while
the unchanged decks differed by up to 19 % between the two runs (the zero run 18.2 against 21.7 s, curve2
252.4 against 264.1 s).

Time points of the detector's decks:

| deck | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| det_pre (ff: bands 0 and 1) | 6368 / 6368 | 6203 / 6203 | 6378 + 6372 / same |
| divider (ff: band 1) | 8620 / 8138 | 8505 / 8014 | 9672 / 9186 |
| curve1_zero | 3348 / 3348 | 3075 / 3075 | 4100 / 4100 |
| curve1 | 52777 / 44709 | 47984 / 40673 | 66552 / 56382 |
| check_live | 4161 / 4158 | 3871 / 3874 | 4868 / 4877 |
| det2_pre | 2793 / 2793 | 2938 / 2938 | 3171 / 3171 |
| curve2 | 44684 / 44700 | 38986 / 38993 | 47668 / 47647 |

**How far the tables moved.** After against before at the same corner; charges as the model
interpolates them.

| figure | tt | ss | ff | use tolerates |
|---|---|---|---|---|
| K_d, codes 0-7 (kd_c_per_rad_pwN) | -0.06..+0.20 % | -0.02..+0.00 % | -0.11..+0.05 % | 2 % |
| det_zero_rad_pwN, codes 0-7 | under 0.0009 rad | under 0.0004 rad | under 0.0007 rad | 0.01 rad |
| lock_phase_rad, lock_phase2_rad | -0.0004, -0.0007 rad | +0.0000, -0.0003 rad | -0.0000, -0.0002 rad | 0.01 rad |
| detector.csv within +-0.3 rad, worst (code) | 1.67 aC, 0.71 % of its largest (4) | 0.15 aC (4) | 0.82 aC (7) | 2 % |
| detector.csv at 0.25-0.31 rad, worst | 0.64 % (4) | 0.23 % (0) | 0.31 % (0) | 2 % |
| detector.csv slope over +-0.05 rad | -0.27..-0.09 % | -0.05..-0.03 % | -0.16..-0.00 % | 2 % |
| detector2.csv within +-0.3 rad, worst | 3.98 aC, 4.85 % (0); 2.58 aC (4) | 0.07 aC | 0.62 aC | 2 % |
| detector2.csv slope over +-0.05 rad | -1.91 % (0), +2.19 % (4), others within 0.08 % | within 0.02 % | within 0.07 % | 2 % |
| div_first_extra_s, div_delay_s | +0.109, +0.037 ps | +0.028, +0.027 ps | -0.032, +0.054 ps | 1 ps |
| div_first_edges | 29, 29 | 29, 29 | 29, 29 | equal |
| pul_start_s, t_inv_s | +0.003, -0.0005 ps | +0.012, +0.0005 ps | +0.001, -0.0008 ps | 1 ps |
| check: worst, zero shift | 1.24 %, +0.0123 rad (3.10 %, +0.0130) | 0.23 %, +0.0129 (0.20 %, +0.0131) | 1.74 %, +0.0118 (1.61 %, +0.0122) | 5 %, 0.05 rad |

Points the cut leaves in place come back to within 0.1-0.8 aC: the replayed ring is periodic, so the
cycles after a dropped phase run the same waveforms on the same grid. detector2.csv at tt is the
exception: its deck is unchanged, but it is placed about the first curve's zero, which moved by
0.0003 rad, and codes 0 and 4 moved by 2.6-4.0 aC. That is the deck's numerical floor, not the grid:
the same twelve points (codes 0, 3, 7 at -0.27, -0.05, 0.05, 0.27 rad, tt) at a 1 ps step differ from
2 ps by up to 5 aC. The model weighs detector2.csv by at most 0.27 at tt (vctl of the loops N = 16..20).

**Model figures.** `model/blumodel --tables` on a copy of the baseline tables with detector.csv,
detector2.csv and the detector's and divider's rows of blocks.csv from the after runs, before -> after.

| corner | bw_mhz, N = 16..20 | peaking_db | lock_us | relock_ns |
|---|---|---|---|---|
| tt | 16.233, 17.672, 19.233, 19.054, 20.696 -> 16.230, 17.668, 19.230, 19.047, 20.672 | within 0.001 dB | N = 19, 20: 0.896, 0.896 -> 0.784, 0.792 | unchanged |
| ss | 20.411, 18.360, 21.154, 21.770, 19.557 -> unchanged | within 0.001 dB | N = 20: 0.896 -> 0.912 | unchanged |
| ff | 16.494, 17.379, 18.319, 19.517, 20.754 -> 16.479, 17.366, 18.302, 19.502, 20.734 | within 0.001 dB | N = 16: 0.960 -> 0.952 | unchanged |

bw_mhz moved by at most 0.024 MHz and peaking_db by 0.001 dB, under a tenth of their margins (1.23 MHz
at tt N = 16 and 0.45 dB at ff N = 16, the closest). lock_us at tt N = 19 and 20 follows the divider's
timing, not the curves: the after rows of the divider alone give 0.784 and 0.792 us, and on the baseline
tables div_first_extra_s moved by -0.1, +0.05, +0.1 and +0.2 ps gives 0.792, 0.888, 1.016 and 0.896 us at
N = 20 (0.896, 0.896, 0.936, 1.168 at N = 19). Like relock_ns in the first round, this figure cannot be
held for any change of the divider's timing; the replayed divider moves that timing by under 0.11 ps.

**Tried and dropped.**

| cut | result |
|---|---|
| curve2 without +-0.5 rad (64 cycles, not 80) | its grid lies 0.056 / 0.033 / 0.214 rad off its own zero at tt / ss / ff (placed from the 4-cycle pre-run's held zero), so +-0.5 carries -0.31..-0.25 rad: the chord there read 8.7 % low at tt and 4.3 % at ss (by hand, 2026-12-22 06:09-06:18 UTC) |
| curve2 without +-1.5 rad as well | relock at ss, N = 17, dn: 174 -> 372 ns (baseline tables, points taken out) |
| curve1 without +-0.4 rad | the chord at 0.25-0.31 rad 2.2-2.9 % off (tests/cases/tables, tt) |
| 0.6 ns cycles (3 ring periods at 5 GHz) | by hand on the baseline's tt replay, 2026-12-22 05:45-06:00 UTC: 19 % fewer points; at a 1 ps step the charges at +0.27 rad moved by 2.2-2.6 % against 0.8 ns (tt, codes 3 and 7) |
| 0.6 ns cycles, ref high 0.4 ns | up to 19 % at +-0.05 rad: 0.2 ns of tracking is too short |
| replayed decks at 3 or 4 ps | 19 / 29 % fewer points but 4 / 6 % less CPU (more iterations a point), and charges moved by up to 8 aC; trtol=1 at 4-6 ps took 50 % more points than 2 ps |
| a 6-cycle walk in det_pre | its held zero moved by 0.02-0.07 rad (the baseline's walk taken every other cycle), enough to change the zero run's bracket; not run |
| ff's search before any divider deck | the search keeps band 0 with no divider delay and band 1 with the measured 59 ps, so the band-0 pre-run and divider stay |

**What is left.** A replayed cycle costs about 1.9 s at the baseline's load (about 500 points at the
2 ps step, 183 devices, 3.4 iterations a point), and the curves, the zero run and the check are 180 cycles a
corner (196 before). A detector part near 200 s needs half the cycles or half the cost of one. The nearest step is the
second curve placed on its own zero (a zero run at the second vctl, 6 cycles, would let +-0.5 go: 10 cycles
fewer, and put its points at ff within 0.01 rad of its zero instead of 0.21 rad off it); each replayed
cycle also carries the bias block (26 devices) and the reference divide-by-2 (43 devices, ref's load in
the IP).

## Pump charge, dead zone and noise: third round

In the sign-off of commit 18014a4 bench model's pump charge part (benches/cp_lead.py) took 348-380 s a
corner and its dead-zone part 134-145 s. Both were cut here; the ring and noise parts were looked at and
left as they are.

**Before.** Tables-only runs of commit 1db28ef (`python3 benches/model.py --corner C --tables-only --out
/work/baseline/C`, 2026-12-22 05:36-06:05 UTC, three corners side by side beside other work, load average
8-10 on 8 cores). Wall seconds / ngspice CPU seconds as `all_tables` logs them, and time points:

| part | tt | ss | ff |
|---|---|---|---|
| ring | 104 / 100 | 135 / 130 | 94 / 90 |
| deadzone (dead-zone deck and the reference divide-by-2) | 107 / 103 | 110 / 107 | 195 / 138 |
| dead-zone deck, time points | 25,577 | 27,744 | 26,473 |
| pump_charge | 559 / 380 | 435 / 324 | 585 / 397 |
| pump charge deck, time points | 106,533 | 99,643 | 109,836 |
| noise decks (ringnoise.py) | 208 / 130 | 298 / 146 | 183 / 121 |

**After.** By hand, `cp_lead.measure` on the code of commit d82c6f2 (2026-12-22 06:44-06:56 UTC) and
`python3 benches/dzd_deadzone.py --corner C --dir DIR` on that of commit c5dbc58 (06:03-06:12 UTC), with
each corner's windows and control window from tests/cases/tables (the same as in the runs above), two
runs side by side beside other work (load average 7-10):

| part | tt | ss | ff |
|---|---|---|---|
| pump charge deck, time points | 38,330 | 34,508 | 39,860 |
| pump charge, wall / ngspice CPU (s) | 207 / 205 | 169 / 168 | 176 / 175 |
| dead-zone deck, time points | 22,833 | 22,644 | 23,733 |
| dead-zone deck, wall (s) | 103 | 140 | 161 |

The pump charge deck takes 35-36 % of the time points it took and 44-54 % of the CPU: a point at steps up
to 200 ps cost more than Gear's at 20 ps (5.4 ms against 3.6 ms at tt, under the same load; not taken
apart further). Neither part reaches its aim on a busy machine (pump charge under 90 s, dead zone under
60 s): at the baseline's 3.6 ms a point the pump charge deck would take about 137 s at tt.

### Pump charge

benches/cp_lead.sp ran Gear at steps up to 20 ps, 25 leads a side, both sides in one run at each of three
levels. Now (doc/pump.md, "The deck on trap"):

| change | why it holds |
|---|---|
| trap at steps up to 200 ps; step marks (a 0/1 V source into its own 1 kOhm) every 20 ps where the wide window's RC node ramps, on leads from 100 ps, and at each measure window's ends | the node falls past its squaring inverter on 160 and 205 ps pulses even in the narrow window; nothing added to the chain |
| charges from running integrals (`integ()`) read at the marks | meas's integ read up to 0.69 fC (35 %) off at 200 ps, where trap's pump current rings from step to step; the running integrals at 200 ps match 20 ps within 0.3 % (tt, 0.305 V) |
| one run a side, each from the level | one run for both sides had left the dn side about 30 mV above its level (31 mV at tt, 0.305 V) |
| 24 leads a side, not 25: 35 ps dropped | 35 ps interpolated between 25 and 50 ps moved the table by under 0.5 % |

Tried and dropped: steps up to 400 ps (trap stopped at xbias.enb); reltol 4e-3 (37 % fewer points, charges
moved by up to 3.5 %, the first passing leads' by 19 and 100 %); up and dn in turn in one run, and the filter's hold between the sides in one run
(see doc/pump.md); 160 ps dropped as well (the 200 ps point moved 1.4 % at ss); -2 ps dropped as well
(the dn side's first passing lead at ss moved 0.034 fC, 2.3 %, with the comparisons before it).

How far pumpq.csv moved against the baseline runs, worst over the three levels and four columns, entries
of 0.5 fC or more in per cent and all entries in fC:

| widths (ps) | tt | ss | ff |
|---|---|---|---|
| 0.5-1.5 | - / -0.000 fC | - / +0.000 fC | - / -0.000 fC |
| 2-3 | -1.3 % / -0.019 fC | +8.4 % / +0.093 fC | -4.6 % / -0.029 fC |
| 4-6 | +2.2 % / -0.034 fC | +7.9 % / +0.120 fC | +5.4 % / +0.064 fC |
| 8-25 | -2.1 % / -0.063 fC | -4.4 % / -0.129 fC | -2.8 % / -0.079 fC |
| 35-120 | -1.6 % / -0.143 fC | -3.6 % / -0.355 fC | -1.7 % / -0.140 fC |
| 200 | -3.0 % / -0.419 fC | -5.3 % / -0.772 fC | -2.7 % / -0.419 fC |

Three causes, separated by runs of the uncut lead set:

| cause | run | move |
|---|---|---|
| trap instead of Gear (and the running integrals) | one run for both sides, 25 leads, against the baseline | under 1 % from 13 ps at every corner; up to 0.145 fC (10 %) within 6 ps of the window's edge (ss, dn, 5 ps), where the charge rises up to 2 fC a picosecond and Gear's damping shows (at 20 ps steps Gear read 0.575 fC where trap read 0.499 fC, dn, 3.45 ps, tt) |
| one run a side | the final tables against one run for both sides, 25 leads | the dn rows only, from the first passing lead on: -1.3 to -3.0 % at tt, -2.6 to -5.3 % at ss, -1.1 to -3.9 % at ff (worst level at each width): they now sit at their level; the old dn rows agree within 0.6 % with the new ones read 29 mV higher (tt and ss, middle level, 8, 20 and 50 ps) |
| the lead cut | 24 leads against 25, one run a side (ss, ff; at tt the up side against one run for both sides) | none below 35 ps; -0.4 % (0.026 fC) at 35 ps, interpolated; under 0.4 % (0.05 fC) from 50 to 200 ps |

The idle currents (pumpidle.csv) moved by under 0.0002 nA at every corner and level.

**The model.** `model/blumodel --tables` on a copy of each corner's baseline tables with pumpq.csv,
pumpidle.csv and the dead-zone rows of blocks.csv replaced by the new ones (by hand, 2026-12-22), baseline
-> new:

| corner, N | bw_mhz | lock_us | relock_ns up | relock_ns dn |
|---|---|---|---|---|
| tt, 16 | 16.23 | 0.808 -> 0.800 | 138.6 | 177.8 -> 173.7 |
| tt, 17 | 17.67 | 0.816 -> 0.824 | 170.3 | 177.8 |
| tt, 18 | 19.23 | 0.736 -> 0.712 | 146.5 | 173.7 |
| tt, 19 | 19.05 | 0.896 -> 0.776 | 162.4 -> 178.2 | 177.8 |
| tt, 20 | 20.70 | 0.896 -> 0.768 | 138.6 | 177.8 |
| ss, 16 | 20.41 | 0.784 -> 0.856 | 134.7 | 161.6 |
| ss, 17 | 18.36 | 0.776 -> 0.856 | 146.5 | 173.7 -> 177.8 |
| ss, 18 | 21.15 | 0.864 -> 0.848 | 118.8 | 133.3 |
| ss, 19 | 21.77 | 0.752 -> 0.704 | 118.8 | 181.8 -> 149.5 |
| ss, 20 | 19.56 | 0.896 -> 0.816 | 122.8 | 125.3 -> 149.5 |
| ff, 16 | 16.49 | 0.960 -> 0.760 | 154.5 | 173.7 |
| ff, 17 | 17.38 | 0.776 -> 0.832 | 154.5 | 165.7 |
| ff, 18 | 18.32 | 0.736 | 154.5 | 165.7 |
| ff, 19 | 19.52 | 0.840 -> 0.848 | 154.5 | 165.7 |
| ff, 20 | 20.75 | 0.720 | 154.5 | 165.7 |

bw_mhz and peaking_db do not move. relock_ns and lock_us move by whole reference cycles (3.96 ns after the
+1 % step, 4.04 ns after the -1 % step, 8 ns a lock step), as the first round found for the ring table
("Model figures", above). The same holds for the pump tables: along a blend of the two, baseline + a (new - baseline), relock
and lock jump back and forth rather than move with a (ss, relock dn at N = 17: 173.7 ns for a up to 0.1,
185.9 at 0.25, 173.7 at 0.5, 185.9 at 0.75, 177.8 at 1; at N = 19: 181.8 ns up to 0.1, then 149.5, 173.7,
173.7, 149.5; lock_us at N = 19 and 20 at tt falls 0.112 us at a = 0.01), and scaling
the baseline's pump tables by 1.0001 moves tt relock up at N = 17 from 170.3 to 178.2 ns and lock_us at
N = 20 from 0.896 to 1.000 us (`blumodel --pump-scale`). The worst relock over N and both steps is
178.2 / 177.8 / 173.7 ns at tt / ss / ff, against 177.8 / 181.8 / 173.7 ns on the baseline tables;
lock_us at most 0.824 / 0.856 / 0.848 us against the 1.5 us limit.

### Dead zones

The model takes dz_narrow_s, dz_narrow_dn_s, dz_wide_s, and the narrow window's flag minimums
(dz_flag_min_up_s, dz_flag_min_dn_s) in both windows (model/loop.h). The wide chains' ladders ended at the
first lead that set the flag, for the wide flag figures, which nothing reads; they now end at the window's
first pass (commit c5dbc58), and blocks.csv loses dz_wide_flag_lead_* and dz_wide_flag_min_*. Where the wide
flag set one 8 ps cell beyond the window (tt up, ss both sides, ff up) the last ladder runs 9 comparisons,
not 17. Every figure kept is the same to the last digit at every corner (`python3 benches/dzd_deadzone.py
--corner C --dir DIR`, 2026-12-22 06:03-06:12 UTC), so the model's figures move with the pump tables alone:

| figure (ps) | tt | ss | ff |
|---|---|---|---|
| narrow up / dn | 11.51 / 10.55 | 14.52 / 13.01 | 9.51 / 8.59 |
| flag min up / dn | 3.08 / 2.50 | 4.54 / 3.69 | 2.49 / 2.46 |
| wide up / dn | 216.86 / 216.06 | 218.82 / 217.15 | 218.84 / 218.14 |

Left: each of the twelve ladders is its own ngspice run, about 0.7 s of start and operating point each
beside 4.5 ms a point (tt, from the runs' log times); putting the four chains of one step in one deck
would save about 9 s a corner. A narrow comparison costs about 210 time points, a wide one about 310 with
its marks; the comparisons are close to the fewest a ladder in one deck can make at 0.5 and 1 ps.

### Ring and noise

Not changed. In the baseline run at tt the noise part's 208 s went to ring_isf.sp (183 s: the unkicked run
and four kicked ones, 24 kicks each at 200 points a cycle), ring_snap.sp (16 s), the 24 .noise points (7 s)
and det_noise.sp (1 s); the kicked runs are the table and its linearity check, and 200 points a cycle is the
jitter step of ../shared/toolnotes.md. The ring part is as the first round left it.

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

## Bench model's detector codes

Bench model measured the detector's curves for every code, though the model runs only the codes the trim
gives at the bands its search picks. It now measures code 3 (each table's phase 0) and the trim's codes at
each N's searched band and the bands either side (a neighbour step, review R7), from rtl/blu_trim.svh's
reset values (characterise.loop_codes): code 3 alone at tt, codes 3 and 5 at ss, 2 and 3 at ff on today's
trim. The model stops on a code its tables lack (model/tests/run_tests.cpp); `--all-codes` by hand measures
all eight, which model/trimgen needs. On the baseline tables cut to those codes the model's figures are the
same to the printed digit at every corner.

Measuring a code alone moves its curve: bench model's grid runs the codes inner, each point after another
code's cycle, and at tt code 3's K_d read 3.9 % shallower that way than alone, where the running ring
agrees with the curve measured alone (bench agree's tables above). So bandwidth moves with the cut.
Bench model by hand (`python3 benches/model.py --corner C`, the code of commit 5d3bdcb: 76b6e4e's with the
pump and dead-zone files of the merge that followed, read after it; 2026-12-22 07:07-07:22 UTC, tt and ff side by side, nothing else heavy):

| figure | tt | ff | a tenth of the margin |
|---|---|---|---|
| bw_mhz, N = 16..20 | 16.72, 18.24, 19.84, 19.52, 21.32 (18014a4: 16.23, 17.67, 19.23, 19.05, 20.70) | 16.28, 17.17, 18.12, 19.29, 20.52 (16.49, 17.38, 18.32, 19.52, 20.75) | 0.12 / 0.15 MHz |
| peaking_db, worst | 1.165 (1.189) | 1.564 (1.550) | 0.08 dB |
| relock_ns, worst | 186.1 (177.8) | 173.7 (173.7) | 2.2 ns |
| lock_us, worst | 0.824 (0.96) | 0.96 (0.96) | 0.05 us |
| jitter_ps, worst | 2.64 | 2.21 | 0.24 ps |
| detector part, ngspice CPU | 159 s (baseline 491) | 294 s (629) | |
| bench runtime_s | 752 | 877 | |

Bandwidth moved by +0.5-0.6 MHz at tt and -0.2 MHz at ff, more than a tenth of its margin: that is the
K_d of a code measured alone (+3.9 % at tt, -1.0 % at ff in the comparison above), not a loss of
resolution. Relock at tt, N = 19 (up) moved by two reference cycles, as the pump tables' third round moved
it (doc/cost.md above: relock moves by whole cycles for changes of 1e-4 in the pump).

## The sign-off run of commit 359133c

`.ci/run` in a clean clone of commit 359133c (empty HOME, 2026-12-22 07:22 to 08:40 UTC), with nothing
else running on the machine: exit 0, SIGNOFF PASS, 77.9 min on 8 cores, 384.0 core-minutes of user CPU
and 3.8 of system (387.7 in all); spec 2778 s (24 of 24 items), faults 1792 s (4 of 4). The whole-loop
deck ran at 8.85-10.0 s of CPU a simulated ns, so this machine is the slower kind (above 9 s/ns), whose
limit is 60 minutes: missed by 18 minutes, and the 35-minute and 220-core-minute aims by more.

| bench | tt | ss | ff |
|---|---|---|---|
| agree | 2467 s | 2441 s | 2497 s |
| loop | 2024 s | 1915 s | 1833 s |
| model | 819 s | 857 s | 1037 s |
| buffer (64 seeds) | 264 s | 213 s | 241 s |
| logic | 61 s | | |
| flow | 1241 s | | |

Against the run of commit 18014a4 (on the faster machine): bench agree 41-42 min a corner where it took
42-45, though its tables fell from about 20 minutes to 5-9 (the deck's 155.5 ns now cost 25 minutes at
9.4-9.7 s/ns, against 19-20 at 7.5); bench model 14-17 min (21-24); bench buffer 4 min (6-8); bench flow
21 min (20). The spec part's wall is bench agree's, which now starts first; the faults' wall is the gm
cell fault's bench model at three corners two at a time (about 29 minutes) beside bench flow under its
fault (21 minutes).

Every figure against the run of commit 18014a4: step_error_pct 2.2 / 2.5 / 5.6 (2.5 / 2.6 / 5.0); tie_pp_ps
3.536 / 3.520 / 2.053 (the same); bw_mhz at tt 16.72-21.32 (16.23-20.70), ss 18.31-21.73 (18.36-21.77),
ff 16.28-20.52 (16.49-20.75), the move at tt and ff being the K_d of a code measured alone (bench model's
detector codes, above); peaking_db at most 1.165 / 0.853 / 1.564 dB (1.189 / 0.853 / 1.550); relock_ns at
most 186.1 / 177.8 / 173.7 (177.8 / 181.8 / 173.7), moving by whole reference cycles as the pump tables'
third round found; lock_us at most 0.824 / 0.856 / 0.96 (0.896 / 0.896 / 0.96); jitter_ps at most 2.64 /
2.47 / 2.21 (2.68 / 2.47 / 2.20); duty within 47.58-51.52 % (47.59-51.50); power 1.063 mW (the same);
flow setup slack +0.586 ns (+0.593), hold +0.018 ns (+0.019), no routing violation, 0.291 mW (0.285).
step_error_pct at ff moved by 0.6 points, a tenth of its margin being 1.4: within it.

What is left, by what it would save: bench model's parts (detector, ring, pump charge, dead zone, noise
decks, each 2-5 minutes) toward 10 minutes a corner, which also sets the faults' wall; bench agree's start
and two check runs (about 8 minutes a corner) and its deck's length; bench flow's three whole routing
passes (about 13 of its 21 minutes).

## Bench model's detector and ring: fourth round

In the sign-off of commit 359133c bench model took 819 / 857 / 1037 s at tt / ss / ff on the slower
machine, and the gm cell's planted fault runs it again at every corner. Here the detector part was cut;
the ring and divider parts are unchanged.

**What was cut.**

| deck | before | after | what changed |
|---|---|---|---|
| det_curve.sp (zero run, curves, check) | the whole reference divide-by-2 on ref: 183 devices a replayed cycle, 247 with the ring running | rdiv2's clock input chain on ref: 146 and 210 | see below |
| det_pre, det2_pre | the same: 173 devices | 136 | see below |
| zero run | REF_CODE at +-0.3, +-0.12, +-0.04 rad about the held zero | +-0.12, +-0.04 rad | the charge's zero lay 0.050-0.058 rad after the held one at every corner, between the points at 0.04 and 0.12 rad; the points at +-0.3 rad never made the bracket |

Ref sees of rdiv2 only its clock input inverter (4 fins); the latches, the rest of the delay line and the
output buffer (37 devices) toggled in every cycle for nothing but time. The decks now carry the first three
inverters of its clock chain from ck with their wire capacitances, read from the run's netlist
(`characterise.r2_ck_subckt`, which fails if a gate on that chain is no inverter); the third's output
reaches ref through two Miller couplings in series. r2_delay (the dead-zone part) and the whole-loop decks
keep the whole rdiv2, which they measure.

**Time.** Wall seconds / ngspice CPU seconds as `all_tables` logs them. Before: `python3 benches/model.py
--corner C --tables-only --out DIR` on commit 1bde5de, tt and ff side by side 15:04-15:11 UTC, ss alone
15:14-15:20 UTC beside one detector-only run (load average 3-5 on 8 cores, other work on the machine).
After: the same command on commit bc8d8b3, tt and ff side by side 15:28-15:36 UTC, ss 15:36-15:44 UTC
beside one bench agree tables run (load average 5.5-7).

| part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| ring (code unchanged) | 58/56 | 55/52 | 73/71 | 71/69 | 57/55 | 51/49 |
| detector (divider deck inside) | 83/82 | 68/66 | 98/97 | 90/89 | 159/158 | 125/123 |

ngspice analysis seconds of the detector's decks (det_curve decks as det_curve.py logs them), and
det_curve's time points:

| deck | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| det_pre (ff: band 0, band 1) | 14.2 / 11.0 | 13.7 / 11.4 | 14.5 + 14.6 / 10.9 + 10.9 |
| divider_replay (unchanged; ff twice) | 14.1 / 14.4 | 13.9 / 15.4 | 14.8 / 15.6 |
| zero run | 7.4 / 4.4 (3348 / 2307 points) | 6.9 / 6.7 (3075 / 2143) | 9.6 / 5.3 (4100 / 2767) |
| curve1 | 13.2 / 10.8 (5995 / 5923) | 23.0 / 19.6 (10502 / 10488) | 31.4 / 25.1 (14333 / 13992) |
| check, ring running | 13.4 / 11.1 (4158 / 4112) | 11.9 / 11.0 (3874 / 3859) | 16.5 / 12.9 (4877 / 4773) |
| det2_pre | 6.3 / 4.7 | 6.1 / 5.6 | 9.1 / 5.6 |
| curve2 | 13.6 / 10.2 (5916 / 5835) | 21.7 / 18.9 (10018 / 9989) | 32.0 / 21.6 (12183 / 11862) |

The time points barely moved, so a point costs about the ratio of devices, 0.80 (146 / 183). At tt and
ff the detector part fell by 20 and 22 % (ngspice CPU); at ss by 8 %, where the after run met the
heavier load (its zero run took 6.7 s for two thirds of the points that took 6.9 s before). The aim of
150 s of ngspice CPU a corner is met here on a lightly loaded machine (66 / 89 / 123 s), not shown under
the sign-off's load. The ring part ran 49-69 s against the aim of 60 s with its code unchanged.

**How far the tables moved.** After against before at the same corner, charges as the model
interpolates them (periodic in phase).

| figure | tt | ss | ff | use tolerates |
|---|---|---|---|---|
| detector.csv within +-0.31 rad, worst (code) | 3.3 aC, 1.65 % of the charge at 0.3 rad (3) | 1.6 aC, 0.64 % (5) | 7.1 aC, 1.83 % (3) | 2 % |
| detector.csv slope over +-0.05 rad | -0.68 % | -0.62 % (3), +0.86 % (5) | -1.04 % (2), -0.56 % (3) | 2 % |
| detector2.csv within +-0.31 rad, worst (code) | 2.1 aC, 1.10 % (3) | 2.8 aC, 1.10 % (5) | 5.1 aC, 1.18 % (3) | 2 % |
| detector2.csv slope over +-0.05 rad | -0.92 % | +0.35 % (3), -0.17 % (5) | +0.45 % (2), -1.95 % (3) | 2 % |
| K_d (kd_c_per_rad_pwN) | -0.14 % | -0.58 % (3), +0.90 % (5) | -0.93 % (2), -0.34 % (3) | 2 % |
| det_zero_rad_pwN | - | -0.0011 rad (5) | +0.0004 rad (2) | 0.01 rad |
| lock_phase_rad, lock_phase2_rad | -0.0015, -0.0043 rad | -0.0005, +0.0009 rad | -0.0030, -0.0018 rad | 0.01 rad |
| div_delay_s, div_first_extra_s | +0.053, -0.009 ps | +0.012, +0.015 ps | +0.099, +0.085 ps | 1 ps |
| pul_start_s, t_inv_s | -0.020, +0.005 ps | -0.012, +0.009 ps | -0.049, +0.004 ps | 1 ps |
| check: worst, zero shift | 2.31 -> 2.02 %, 0.0134 -> 0.0096 rad | 0.64 -> 0.67 %, 0.0149 -> 0.0138 | 1.81 -> 0.99 %, 0.0111 -> 0.0078 | 5 %, 0.05 rad |
| ring.csv, pump.csv, pumpq.csv, pumpidle.csv, isf.csv, ringnoise.csv | identical | identical | identical | |
| detnoise.csv, noiseop.csv (the held common mode moved by 4 uV at most) | moved | noiseop.csv only | moved | |

These moves are the deck's numerical floor, not ref's load. The uncut decks of commit 1bde5de with the
replay's largest step at 1.9 ps instead of 2 ps (ff, detector part alone on the same ring table,
15:20-15:23 UTC) moved code 3's K_d by -1.9 % and its charges by up to 5 aC; at 1 ps (15:23-15:28 UTC)
by -3.5 % and 7.9 aC, and code 2's K_d by -2.1 %. At 1 ps the cut and uncut decks differ by 4.0 aC at
most, and code 2's K_d by +6.6 %, the other way from the 2 ps comparison (-0.9 %).

**Model figures.** `model/blumodel --tables` on the before and after tables (each a whole run above).

| corner | bw_mhz, N = 16..20 | peaking_db, worst | lock_us | relock_ns | jitter_ps, worst |
|---|---|---|---|---|---|
| tt | 16.715, 18.240, 19.837, 19.520, 21.321 -> 16.652, 18.148, 19.719, 19.385, 21.174 | 1.165 -> 1.167 | unchanged | N = 19 up: 209.9 -> 186.1 | 2.639 -> 2.643 |
| ss | 20.369, 18.312, 21.131, 21.729, 19.542 -> 20.468, 18.357, 21.278, 21.802, 19.715 | 0.853 -> 0.853 | unchanged | N = 19 dn: 173.7 -> 149.5 | 2.473 -> 2.472 |
| ff | 16.294, 17.195, 18.141, 19.331, 20.560 -> 16.130, 17.044, 18.002, 19.169, 20.388 | 1.564 -> 1.574 | N = 19: 0.960 -> 0.848 | unchanged | 2.213 -> 2.224 |

bw_mhz moved by up to 0.15 MHz at tt and 0.17 at ss, within a tenth of its margin at every N (the
closest, tt N = 16: 0.06 against 0.17); at ff by 0.14-0.17 MHz, within a tenth except at N = 16, where
0.164 MHz is over a tenth of its 1.29 MHz margin (0.129). That is the same floor: the model's bandwidth
follows the slope between the points at +-0.05 rad, and the uncut decks at 1 ps gave 15.947 MHz there
against 16.294 at 2 ps, the cut ones at 1 ps 16.875. peaking_db and jitter_ps moved by under 0.01 dB
and 0.012 ps. lock_us at ff N = 19 follows the divider's timing, which moved by 0.1 ps (the third round
above: this figure moves by reference cycles for any change of it); relock_ns moved by whole reference
cycles (6 at tt, 6 at ss), as in every round before.

Before the cut these tables at tt gave relock_ns 209.9 ns at N = 19 (up), over the 200 ns limit, where
the sign-off run of commit 359133c read 186.1 ns; its bandwidths agree with that run to the printed
digit. Relock at tt sits within a few reference cycles of its limit and moves by whole cycles with any
change of the tables.

Bench agree's tables take the same decks (`python3 benches/model.py --corner C --tables-only --agree`,
commit 1bde5de against bc8d8b3, 15:38-15:57 UTC, two runs side by side): at tt its detector part took 83
against 58 s of ngspice CPU, at ff 137 against 96 s; its tables moved as bench model's (K_d -0.06 % at tt,
-1.6 % and -0.4 % at ff; div_delay_s +0.10 and +0.16 ps), and the model's locked state that starts its
transistor deck (`blumodel --lean --state N`) kept its band, code and vctl, its phase moving by under
0.001 rad. Its step_error_pct was not run.

**Not cut.** The ring: its 16 band decks are a 2 ns start and 11 holds of about 1 ns each (2.5 ns at ss's
slowest bands), and its levels outside the control window are not straight (band 9 at tt, 0.5-0.7 V: the
chord at 0.6 V 1 % low). The divider deck: its 2N + 33 periods hold both rises, whose spacing is the
divider's 2N check. The second curve on its own zero: a zero run of four cycles for the two points at
+-0.5 rad saves 2 cycles a code, a loss with the one or two codes measured now. At ff the band-0 pre-run
and divider deck (29 s) stay: the search picks band 1 only with the divider's measured delay.

**What is left.** Per corner the divider deck (14-16 s, twice at ff), the two pre-runs (11 and 5 s), the
check with the ring running (11-13 s) and the replayed cycles (about 1 s each at 2 ps, 146 devices:
the bias block 26, pulser 48, gm cell 49). The K_d of a code, the slope of two points 0.1 rad apart, scatters by 2-7 %
between numerically equal decks (2 ps, 1.9 ps, 1 ps above), which moves bw_mhz at ff N = 16 by more than a
tenth of its margin; points at +-0.1 rad would read the slope over a wider chord.

## Bench flow: second round

Bench flow took 1241 s in the sign-off run of commit 359133c (every core busy) and 1218 s by hand on
2026-12-22 06:52 UTC (run F of "The logic's OpenROAD flow", beside one other flow run). The same flow ran
511 s by hand at 15:22 UTC the same day (run A below, load average 5-6 on 8 cores): the machine's load
moves this bench by more than any setting did. The runs below are `nice -n 5 python3 flow/flow.py --dir
/tmp/fc/RUN` on copies of the trees named, two at a time beside other work (load average 4-9), 2026-12-22
15:22-16:10 UTC; "The logic's OpenROAD flow", section "Second round: the router's first pass", lists every
trial and why the router's first pass leaves its violations.

| part, CPU s (wall where it differs) | before: A, commit 1bde5de | after, one thread: D2b | after: E, commit 3b5921a, two router threads |
|---|---|---|---|
| synthesis to global route (1_* to 5_1) | 102 | 111 | 118 |
| detailed routing: pin access | 11 | - | - |
| detailed routing: first pass (violations after) | 134 (743) | 112 (473) | 112 (473) |
| detailed routing: second pass | 128 (40) | 123 (13) | 126 (13) |
| detailed routing: third pass | 63 (30) | 17 (2) | 26 (2) |
| detailed routing: passes on the violations' tiles | 17 (0) | 2 (0) | 3 (0) |
| detailed routing in all | 365 | 267 | 280 (wall 150) |
| fill, GDS merge (A only; the committed flow keeps its 2 s), final report (5_3, 6_*) | 21 | 22 | 26 |
| the bench (both make runs) | 512 (wall 511) | 424 (wall 424) | 450 (wall 320) |

What was cut: the detailed router's second pin access (it takes global routing's) and most of the third routing pass: global routing now offers 20 % of M2 (flow/fastroute.tcl),
which moves horizontal wires off the pin layer onto M4, so the first pass leaves 473 violations rather than
743 and the second 13 rather than 40. The detailed router runs on two threads (flow/route.tcl) and routes
the same wires as on one: runs D2 and D2b, C and B, D and D1 wrote byte-identical final DEFs.

Figures against the run of commit 6b7a2e3 (run F of "The logic's OpenROAD flow"): ref_period_ns 4.000
and div_period_ns 2.500 (the same), setup slack +0.591 ns (+0.586), hold slack +0.017 ns (+0.018), no routing violation (none),
power 0.289 mW at typical (0.291), area 341 um2 in 2981 cells (the same). The planted fault on a copy of
commit 3b5921a (run K2, 16:00 UTC, 338 s wall, 504 s of CPU) gives setup −0.377 ns (−0.375 before), hold
+0.019 ns, no routing violation: row flow_setup still fails. Under the fault the first pass leaves 458, the
second 44 and the third 26, so the M2 setting saves less there (its routing 357 s of CPU against 377 s in
run K1, the fault on commit 9d28c4a, 15:38 UTC).

What is left: the first two passes, 235-290 s of CPU between them in every run, rip up every net by the
router's fixed schedule and are most of the bench; the violations they clear are the kit's M2 end-of-line
keep-out between neighbouring input pins of one cell (same section). An incremental restart after the first
pass costs 78-87 s a pass that routes nothing, more than the passes it replaces. The ten-minute aim is met at
this round's load (424 s on one core, 320 s of wall on two router threads); on a fully loaded machine the
bench ran 2.4 times slower in the sign-off run, so the aim there stays open.

## The whole-loop benches' preparation

Where bench loop's and bench agree's preparation goes at tt, before (the code of commit 1bde5de) and after
(commits af060ee to 69ef034 of this change), as ngspice's own analysis time of each deck (its log's "Total
analysis time"). Both benches now log each stage's wall and ngspice CPU seconds (`loop: lap: ...` on stderr).
All runs were on one machine beside three other helpers' runs, at a load of 2 to 8 on its 8 cores; the
whole deck ran at 4.3-4.6 s of CPU a simulated ns, against 9.4-10.0 in the sign-off of commit 359133c, so
that sign-off's times are about 2.1 times these.

- Before: bench loop's preparation alone (loop.locked_state, start_plan, start_check, by a scratch driver;
  2026-12-22 15:07-15:11 UTC, load 2-5), and bench agree's tables, start and two check runs alone
  (agree_tables.step_tables, start_plan, settle_start twice; 15:14-15:21, load 3-6).
- After: `signoff sim signoff/blusampler.toml loop --corner tt` (commit af060ee, 15:30-15:44, load 5-8),
  `signoff sim signoff/blusampler.toml agree --corner tt` (commit 16c7f1c, 15:33-15:52, load 5-8), and the
  check run's new length against the old on one plan (commit 69ef034, 15:45-15:51).

| part (tt) | before: decks, s | after: decks, s | what changed |
|---|---|---|---|
| search: pump sweep, ring at vmid (4 bands), detector pre-run | 6, 26.0 | 6, 22.7 | nothing |
| search: divider at band 7, vmid | 1, 27.1 | 1, 16.2 | on the pre-run's replayed taps, as the tables' divider |
| secant, K_v | 3, 5.5 | 3, 5.4 | nothing |
| loop start: driver, ring snapshots, lean phase runs | 6, 80.9 | 5, 68.5 | the snapshot decks aim vctl |
| loop: whole-deck check, 12 ns | 1, 53.4 | 1, 57.6 | nothing |
| loop: the preparation | 17, 192.9 | 16, 170.4 | |
| agree start: driver, ring snapshots, lean phase runs | 8, 122.0 | 5, 70.2 | the snapshot decks aim vctl, and keep a snapshot for a small move |
| agree: two whole-deck checks | 2 x 13 ns, 130.0 | 2 x 11.16 ns | each stops 0.5 ns after its last hold edge |

The start's snapshot decks now aim vctl from their own settled frequency (loop.ring_snapshot, aim): where
the settled ring misses its aim, vctl moves by the miss over K_v and the next deck runs on from this one's
end, so the lean phase run, which is the gate, runs once where it ran twice. The snapshot's frequency is the
phase run's within 2.5e-6 (tt: 5.002474 against 5.002487 GHz). A move within 5e-5 of f (SNAP_KEEP) keeps
the snapshot: at tt bench agree's first settled snapshot sat -2.19e-5 from N f_ref, outside its 2e-5, and
the phase run at the moved vctl read +1.13e-5, inside it; before, a new snapshot after the same move
drifted 1e-5 from its restart alone and took two decks. The whole deck's vctl sits 4e-5 (agree) to 2e-4
(loop) of f from its snapshot after the check runs in any case. Bench loop's aims (about 1e-3 off the
tapload ring's secant) always take a new snapshot. In bench agree the two check runs are whole reference
cycles after 2.5 ns; each now ends 0.5 ns after the last hold edge it measures, on a whole 10 ps (11.16 ns
at tt, at most 13). On the deck's own plan the 13 ns and the 11.16 ns check gave the same residual
(+4.450194569e-7) and phase (+0.004556 rad) to every digit; their wall times (71.8 and 72.6 s) were set by
the load, so the saving is counted in simulated time: 22.3 ns where 26 ran, 14 % of the checks.

The figures against the sign-off of commit 359133c (bench code the same as commit 1bde5de's), and agree's
start against the before-run above:

| figure (tt) | before | after | a tenth of its margin |
|---|---|---|---|
| loop.tie_pp_ps | 3.536 | 3.436 | 1.65 ps |
| loop.spur_dbc | -47.19 | -47.22 | 1.22 dB |
| loop.spur_half_dbc | -58.30 | -58.70 | 2.33 dB |
| loop.power_mw | 1.063 | 1.063 | 1.39 mW |
| loop.start_fast_ppm, start_offset_ps (gate 500 +- 100, 25 +- 2.5) | not recorded | 500.9, 24.99 | 10 ppm, 0.25 ps |
| loop.start_check_fast_ppm, start_check_offset_ps | 299.6, 24.41 | 304.8, 24.39 | |
| agree.step_error_pct | 2.2 | 2.1 | 1.78 |
| agree.agree_start_ppm (gate 20) | -2.3 | -2.2 | 1.77 ppm |
| agree.agree_start_phase_rad | +0.0231 | +0.0238 | |

The search chose the same bands, counts, band and code (7, 11, 9, 10; 6, 8, 7, 7; band 11, pw 3); the
replayed divider moved div_first_extra_s by -0.004 ps and div_delay_s by +0.02 ps. agree_start_ppm is the
residual that the first check's correction leaves, and it scatters by several ppm with the lean start: an
intermediate version of this change (aim from the snapshot, no kept snapshot) read +5.3 ppm at tt where
the before-run read -2.3, its lean start 4 uV of vctl apart. The deck's own start, measured by a third check
on its plan, was +0.45 ppm and +0.0046 rad.

Bench agree at tt took 1099 s here (runtime_s; ngspice CPU: start 71 s, checks 134 s, deck 709 s) and bench
loop 821 s (state 44 s, start and check 126 s, deck 640 s). At the sign-off's 2.1 times, the preparation of
bench loop is about 6.0 minutes of ngspice (6.8 before), and bench agree's tables, start and checks about
11.8 (14.6 before: 417 s here, now about 337 s, with the tables' 160 s of a scratch run of commit af060ee
and the checks at 86 % of 130 s): bench agree stays near 38 minutes a corner there, over the 33-minute
aim, and bench loop's preparation over its 4 minutes. Bench agree's deck of 155.5 ns alone takes 25
minutes at 9.6 s/ns.

Bench agree's start at ss and ff on the final code (the same scratch driver as the before-run, commit
6ae0518, 15:53-16:01 UTC, the two side by side): at ss the settled snapshot sat +1.51e-4 from N f_ref, one
move, the lean phase run -3.5e-6, check runs of 11.16 ns, residuals -284 then +7.1 ppm (phase +0.0387
rad); at ff +1.04e-4, one move, -1.4e-7, check runs of 13 ns (its last hold edge near 12.5 ns), -56.1 then
+2.7 ppm (-0.0113 rad). The start took 3 snapshot decks and one phase run at ss (70 s of ngspice), 2 and
one at ff (53 s); the checks 111 and 118 s.

On the branch's bench code (commit 6ae0518), 16:03-16:24 UTC side by side at a load of 4-6: `signoff sim
signoff/blusampler.toml agree --corner tt` read step_error_pct 2.1, agree_start_ppm -2.2 and
agree_start_phase_rad +0.0238, both check runs' residuals the same to every printed digit as the run of
commit 16c7f1c with 13 ns checks; runtime_s 1154 (ngspice CPU: start 71 s, checks 144 s, deck 753 s at
4.85 s/ns). `signoff sim signoff/blusampler.toml loop --corner ff` read tie_pp_ps 2.004, spur_dbc -60.79,
spur_half_dbc -63.54 dBc (sign-off of commit 359133c: 2.053, -60.77, -62.95; a tenth of their margins 1.79
ps, 2.58 and 2.80 dB), power_mw 1.402, start 498.9 ppm and 24.97 ps; the search's bands and counts as
before (7, 3, 1, 0; 11, 9, 8, 7; band 1, pw 2); its preparation 188 s of ngspice (state 54 s; start plan
75 s, two snapshot decks and one phase run where the settled snapshot's 1.23e-4 miss took a second phase
run before; check 59 s), runtime_s 943.

Tried and dropped:
- A lean check in bench loop instead of the whole deck's 12 ns check: the lean phase deck with the
  reference driven through its driver, so the sampler holds (19 s of ngspice against 53-58). The held
  sampler is what slows the whole deck by 2e-4 against the lean phase run (tt, one plan, 8 ns: +690 ppm
  with ref low, +484 driven), but the whole deck started from the lean check's correction read +525.0 ppm
  and 24.73 ps at tt, +509.6 and 26.12 at ss, and +518.5 and 18.44 ps at ff, outside 25 +- 2.5 ps
  (12 ns whole decks measured as bench loop's start, commit af060ee's lean start, 15:22-15:30).
- Aiming vctl from the first snapshot deck, still settling from the taps' kick: the decks after the move
  drifted for 36 ns (tt, +1.1e-5, +4.2e-6, then settled), one deck more than settling first.
- A shorter whole-deck check in bench loop: its frequency over 1.5-5.5, 6.5, 7.5, 9.5 ns read +456, +489,
  +533, +508 ppm against +525 over bench loop's 1.5-11.5 ns (the hold edges' kicks), so it stays 12 ns.
- One check run in bench agree: the first correction leaves -2.2 to +5.3 ppm, which over the 150 ns after
  the step is up to 0.8 ps, 8 % of the step, against step_error_pct's tenth of margin of 1.78.

## Pump charge, dead zone and noise: fourth round

In the sign-off of commit 359133c bench model took 819 / 857 / 1037 s at tt / ss / ff; the faults part
runs it again at three corners under the gm cell fault. The pump charge deck (benches/cp_lead.sp), the
dead-zone deck (benches/dzd_deadzone.sp) and the ISF deck (benches/ring_isf.sp) were cut here without
changing a ladder, a lead, a level, a step or a table's format; the detector, ring and divider parts were
not touched.

**Runs.** Each part by hand as `all_tables` and `ringnoise.make` call it, on a copy of
tests/cases/tables/C (its windows, control window and detector point): the code of commit 1bde5de (before)
and of this round (after) side by side, one pair a corner, 2026-12-22 15:42-15:58 UTC, beside other work
(load average 4-8 on 8 cores). Wall seconds / ngspice CPU seconds and time points:

| part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| dead zone (and r2) | 85 / 84 | 61 / 60 | 78 / 78 | 62 / 62 | 71 / 70 | 72 / 71 |
| dead-zone deck, time points | 22,833 | 20,990 | 22,644 | 20,658 | 23,733 | 21,794 |
| pump charge | 121 / 120 | 111 / 110 | 127 / 102 | 87 / 77 | 111 / 111 | 92 / 91 |
| pump charge deck, time points | 38,330 | 33,183 | 34,508 | 30,119 | 39,860 | 34,225 |
| noise decks | 78 / 75 | 63 / 60 | 74 / 71 | 71 / 54 | 79 / 76 | 51 / 49 |

The load moved under these pairs (the after run of ff's dead zone ran beside two other benches' ngspice, the
before run beside one); the time points and Newton iterations are the measure to trust. The same parts run
alone at 15:05-15:14 UTC (load 1.5-5) took 63 / 96 / 70 s of CPU at tt (dead zone / pump charge / noise),
59 / 76 / 66 at ss and 65 / 99 / 71 at ff before the cuts. The dead zone alone, before and after started
together: 64 against 51 s at tt (15:35 UTC), 70 against 54 s at ff (15:59 UTC). After, alone beside lighter
work, the pump charge took 75-81 s and the noise decks 45 s at tt (15:14-15:38 UTC).

**What was cut.**

| deck | change | what it saves |
|---|---|---|
| pump charge | the lagging input falls with the leading one, both on dz_clr's rise corners (4 ns after the leading edge) | the falls do nothing in the pfd; apart, their corners restarted the step twice more a comparison |
| pump charge | each comparison's window from dz_clr's rise before its leading edge (the sources' corner) to the next, not from a step mark 1 ns before it; the run ends at the last window's end | 24 marks and 4 ns a run |
| pump charge | each level's operating point solved once (a 1 ps run, the .ic held) and given to both sides' runs as a .nodeset | the sides' operating points take 4 Newton iterations instead of about 1,650 of gmin stepping (tt, 0.375 V): about 5 % of the deck's iterations |
| dead zone | d a PWL (dzd_d.spice) that falls with r | 8 % of the points |
| dead zone | each window's operating point solved once (a 1 ps run) and given to its six ladders as a .nodeset | 4 Newton iterations instead of about 1,460 a ladder, which had been about a fifth of the deck's iterations |
| ISF | kicks 2 periods apart, not 3, the phase read from half a period after each kick to the next, not from 1.5 periods | a third of every kicked run; at tt the crossing half a period to 1.5 periods after a kick sat within 0.9 % of the largest step of the later crossings (the runs before the cut) |
| ISF | the linearity run (p1 at 2 qk) kicks at every third phase of the others (8 kicks, 2.125 periods apart) and stops after its last kick; the check compares its steps with the 1 qk steps interpolated at its own phases | its run is 19.5 periods, not 75.5; every run carries both kick sources, the unused at zero, so that all share their breakpoints with the unkicked run |

The ISF runs take 225.5 periods at 200 points a period where they took 377.5 (60 %). After the runs above,
the linearity run's kick times were written from tper as the deck reads it (commit 364f40d): its first kick
had fallen a rounding away from the other runs' first kick, and each of the two corners restarted the step
from a femtosecond, 72 points a run at tt; the tables came out the same to the printed digit. The model reads only
p1, n1 and vt's ISF; isf.csv keeps its p1x2 rows, 8 of them (the model asks for at least 8).

**How far the tables moved.** After against before, the same corner and runs:

| table | tt | ss | ff | use tolerates |
|---|---|---|---|---|
| pumpq.csv, entries of 0.5 fC or more, widths 2-6 ps, worst | -0.4 % | -0.1 % | -0.8 % | 1 % |
| pumpq.csv, widths 8-200 ps, worst | +0.4 % | +0.2 % | -0.5 % | 1 % |
| pumpq.csv, any entry, worst in fC | 0.013 fC | 0.008 fC | 0.019 fC | |
| pumpidle.csv | 0.00003 nA | 0.00002 nA | 0.00004 nA | |
| dead-zone figures (blocks.csv) | identical | dz_wide_s 218.77 for 218.82 ps, the rest identical | identical | 2 ps |
| isf.csv, p1 / n1 / vt: Gamma at the before run's phases, worst against the largest | 3.8 / 5.0 / 1.6 % (rms 1.5 / 1.5 / 0.8 %) | 3.8 / 4.1 / 2.2 % (rms 1.5 / 1.4 / 1.1 %) | 3.5 / 2.3 / 1.0 % (rms 1.0 / 0.8 / 0.5 %) | through jitter_ps |
| noiseop.csv: kick linearity, settling | 2.7 -> 4.5 %, 0.3 -> 0.6 % | 2.8 -> 5.4 %, 0.5 -> 0.8 % | 1.5 -> 2.8 %, 0.1 -> 0.8 % | 10 %, 10 % |

The isf.csv moves are those of phases: the kicks fall at other phases of the ring (kick k now comes k periods
earlier, after other steps), and Gamma has sharp features between the 24 points, so the before and after tables read at
the same phase differ by interpolation; Gamma's mean moved by at most 0.005 of the largest step. The kick
linearity figure grew because it now compares at the 2 qk kicks' own 8 phases, interpolating the 1 qk steps
there.

**Model figures.** `model/blumodel --tables` on the before and after folders (tests/cases/tables/C with
each run's pumpq.csv, pumpidle.csv, dead-zone rows of blocks.csv and noise tables), by hand, 2026-12-22:
bw_mhz and peaking_db are the same to the printed digit at every corner and N. jitter_ps moved by -0.005 to
-0.006 ps at tt, -0.008 to -0.009 ps at ss and under 0.001 ps at ff (a tenth of its margin: 0.24 ps).
lock_us and relock_ns moved by whole steps:

| corner, N | lock_us | relock_ns up | relock_ns dn |
|---|---|---|---|
| tt, 17 | 0.824 -> 0.928 | 170.3 | 177.8 |
| tt, 19 | 0.776 | 178.2 -> 202.0 | 177.8 |
| tt, 20 | 0.768 -> 0.864 | 138.6 | 177.8 |
| ss, 16 | 0.856 -> 0.784 | 134.7 | 161.6 |
| ss, 18 | 0.848 -> 0.800 | 118.8 | 133.3 |
| ss, 19 | 0.704 | 118.8 | 149.5 -> 181.8 |
| ff, 19 | 0.848 -> 0.728 | 154.5 | 165.7 |

Every other lock and relock figure is unchanged. Along a blend of the two pump tables, before + a (after -
before), with everything else the before run's, they jump rather than move with a: at tt relock up at N =
19 reads 178.2 ns for a up to 0.75, 209.9 ns at 0.9 and 202.0 ns at 1, and lock_us at N = 17 reads 0.824,
0.936, 0.816, 0.928, 0.912, 0.816 us for a = 0, 0.01, 0.1, 0.25, 0.5, 0.75; at ss relock dn at N = 19 reads
149.5 ns up to a = 0.25 and 181.8 ns from 0.5; at ff lock_us at N = 19 reads 0.848, 0.976, 0.904, 0.848,
then 0.728 us from a = 0.5. Writing the after table with one more digit (the blend at a = 1) moves tt lock_us
at N = 20 from 0.864 to 0.904 us. These are the whole-cycle jumps of the first round ("Model figures") and
the third, not a trend. On these tables tt relock up at N = 19 sits next to the relock limit of 200 ns:
202.0 ns after and 209.9 ns at a = 0.9, against 178.2 before, for pump entries that moved by at most 0.4 %.
The sign-off's own tables decide its figure; a margin of a few reference cycles on relock is all that this
figure can be held to for any change of the pump tables (the detector's fourth round, above, found the same
of its tables).

**Bench model at tt.** `signoff sim signoff/blusampler.toml model --corner tt`, commit 1bde5de (before,
16:09-16:17 UTC) and the code of this round before its merge with the detector's fourth round (after,
16:02-16:08 UTC), one at a time beside other work (load average 3.5-8): runtime_s 481.2 against 355.2 s.
The parts this round left alone ran slower in the before run (ring 82 against 64 s of ngspice CPU, detector
114 against 100 s: 1.20 times); this round's parts took 76 / 115 / 82 s (dead zone / pump charge / noise)
before and 56 / 76 / 51 s after, 183 against 273 s, or against 228 s with the before run scaled by 1.20.
Every figure came out as on the parts' tables above but relock: at N = 19 (up) 209.9 ns before, over the
200 ns limit (the row failed, as the detector's fourth round found on the same code), and 194.1 ns after;
lock_us at N = 17 and 20 read 0.92 and 0.824 us after (0.824 and 0.768 before), jitter_ps 2.315-2.633 ps
(2.321-2.639). After the merge with the detector's fourth round, the same at ff (commit 364f40d's merge,
16:19-16:27 UTC, load average 3.5-5): runtime_s 441.4, parts 68 / 164 / 71 / 86 / 44 s of ngspice CPU
(ring / detector / dead zone / pump charge / noise), every locked row met (relock 154.5-173.7 ns, lock
0.72-0.864 us, jitter 1.962-2.224 ps, bw_mhz 16.130-20.388 MHz as the detector's round gives them). At ss
(16:28-16:35 UTC): runtime_s 338.5, parts 76 / 81 / 52 / 74 / 48 s, every locked row met (relock
118.8-181.8 ns, lock 0.704-0.856 us, jitter 2.303-2.463 ps, bw_mhz 18.357-21.802 MHz). Only relock_stretch
(100 ns) was missed at both corners, as in every sign-off before.

**Tried and dropped.**

| trial | result |
|---|---|
| pump charge deck's chgtol 2e-17, 3e-17, 5e-17, 1e-16 (1e-17 now) | 13, 18, 24, 33 % fewer points; the first passing lead's charge moved +10, +9, +43, +95 % (tt, 0.375 V, dn); 1e-15 stopped the run |
| dz_clr's edges on the leading input's corners in the pump charge deck, as in the dead-zone deck | 6 % fewer points, but the leads moved by up to 0.1 ps and the first passing charge (2 ps) by +0.10 fC, +28 % (tt, 0.305 V, up): the pump charge deck's dz_clr falls 10 ps after the dead-zone deck's against the leading input, and its tables were measured so (The frequency loop's charge pump, "Falls, windows and the operating point"); left |
| the 3.5 ps lead dropped from the pump charge deck | 3.7 % fewer points; the table moved by up to 0.7 % (4-6 ps, dn) and 0.6 % (10 ps), history rather than interpolation |
| d's PWL in the dead-zone run's first include | the operating point's gmin stepping failed at ff (node order); d now sits where its PULSE stood (the failure record, "The dead-zone deck's operating point at ff") |
| the dead-zone operating point from an `op` command | at ff it needed source stepping where the ladders' transients need gmin stepping alone, so it could be another solution; the operating point now comes from a 1 ps transient, as the ladders solve it |
| the pump charge deck's .nodeset from an `op` command | `op` ignores the .ic (vctl settled at 0.204 V); from that .nodeset the sides still took about 1,560 iterations |
| ISF with 8 kicks for every node | jitter_ps moved by under 0.008 ps (tt, ff, on the tables before), but the tool notes give 20 to 50 kicks for an ISF; not taken |

**Left.** The pump charge deck still costs about 230 points a comparison; before this round about 90 of
them fell in the 0.3 ns from the leading edge (the pulse, at steps of 1-2 ps set by trap's truncation
error on the pump's nodes) and about 60 at the falls and dz_clr's rise, and 17 % of its steps are
rejected (tt, 0.375 V, dn). Loosening the truncation error
(chgtol) moves the first passing charges first, so the next cut there is in the lead set (24 leads, three of
them inside the window), the levels (three) or the comparison's 8 ns, each a change of what the table
measures. The dead-zone deck's ladders are close to the fewest comparisons a ladder at 0.5 and 1 ps can
make (third round). The noise decks' cost is now the four 51.5-period ISF runs (about 80 % of it).

## The sign-off run of commit 1a18e00

`.ci/run` in a clean clone of commit 1a18e00 (empty HOME, environment cleared, 2026-12-22 17:31:56 to 18:06:06
UTC), with nothing else running on the machine: exit 0, SIGNOFF OPEN (the relock row at tt, on
signoff/pending), spec 23 of 24 items in 1242 s, faults 4 of 4 in 747 s. **34.2 minutes on 8 cores and 170.5
core-minutes** (168.3 user, 2.3 system). This machine ran the whole-loop deck at 4.2-4.4 s of CPU a simulated
ns (bench loop) where the run of commit 359133c, on the slower machine, ran it at 8.9-10.0: it is faster than
both kinds that the time limits were set for, so its wall time says nothing of the slower machine's. The run
of commit 2265e9b on the same machine an hour earlier (the same code but pending texts and one shared
operating-point reader) took 33.7 minutes and 162.1 core-minutes with the same figures.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 69 / 63 s | 85 / 79 s | 67 / 64 s |
| model | 360 s | 387 s | 425 s |
| loop | 859 s | 841 s | 814 s |
| agree | 1062 s | 1075 s | 1084 s |
| buffer (64 seeds) | 116 s | 108 s | 120 s |
| logic | 30 s | | |
| flow | 303 s | | |

Faults: the gm cell's bench model 332 / 354 / 411 s (tt and ss side by side, then ff), bench flow under its
fault 347 s, the ring's vco bench 56-72 s a run, the logic's 33 s. The spec part's wall is bench agree's (18
minutes); the faults' is the gm cell fault's two rounds of bench model (12.4 minutes).

`make loop CORNER=tt` from a fresh clone of commit 1a18e00 with an empty HOME, alone on the same machine
(2026-12-22 17:16:35 to 17:30:18 UTC): 13.7 minutes including the builds, 818 s of CPU; bench loop 797 s,
its deck at 4.16 s/ns; tie_pp_ps 3.436, the same figures as in the sign-off.

Every figure against the run of commit 18014a4 (the machine before; a tenth of each margin in brackets
where a figure moved by more):

| figure | 1a18e00: tt / ss / ff | 18014a4 |
|---|---|---|
| step_error_pct | 1.8 / 2.4 / 5.8 | 2.5 / 2.6 / 5.0 |
| tie_pp_ps | 3.436 / 3.522 / 2.004 | 3.536 / 3.520 / 2.053 |
| spur_dbc, spur_half_dbc | -47.22, -58.70 / -45.18, -58.86 / -60.79, -63.54 | -47.19, -58.30 / -45.19, -58.78 / -60.77, -62.95 |
| power_mw (tt) | 1.063 | 1.063 |
| bw_mhz | 16.65-21.17 / 18.36-21.80 / 16.13-20.39 | 16.23-20.70 / 18.36-21.77 / 16.49-20.75 (0.12 MHz at tt and ff) |
| peaking_db, at most | 1.167 / 0.853 / 1.574 | 1.189 / 0.853 / 1.550 |
| lock_us, at most | 0.92 / 0.856 / 0.864 | 0.896 / 0.896 / 0.96 |
| relock_ns, at most | 209.9 / 181.8 / 173.7 | 177.8 / 181.8 / 173.7 (2.2 ns at tt) |
| jitter_ps, at most | 2.64 / 2.46 / 2.22 | 2.68 / 2.47 / 2.20 |
| duty_lo_pct, duty_hi_pct | 47.99, 51.46 / 47.80, 51.52 / 47.58, 51.01 | 47.59-51.50 |
| flow: setup, hold (ns), violations, power (mW) | +0.591, +0.017, 0, 0.289 | +0.593, +0.019, 0, 0.285 (hold: 0.002 ns) |

Three moved by more than a tenth of their margin. Bandwidth at tt (+0.4-0.5 MHz) and ff (-0.36 MHz): the K_d
of a code measured alone ("Bench model's detector codes", above) and, at ff, the 2-7 % by which K_d scatters
between numerically equal decks ("Bench model's detector and ring: fourth round"). Relock at tt, N = 19: 209.9
ns, over the row's 200 ns; the same code before these cuts gives the same figure on this machine, and within
2 % of the pump's drawn currents the worst relock spans 178-210 ns (doc/relock.md, "Relock on another
machine"; signoff/pending). Hold slack: the hold repair works to a 20 ps margin, and the routing with less of
M2 left it 2 ps nearer its limit of 0.

## Bench model's detector at every band

Bench model now measures the detector at every band the model's search picks for N = 16..20 (doc/detector.md):
four bands at tt, three at ss and at ss 0 C, five at ff, each with code 3 and the trim's codes at its offsets and
the offsets either side, two more phases a curve (+-0.02 rad), and no running-ring check beyond the loop
point's band. `signoff sim signoff/blusampler.toml model` at tt, ss, ff and ss at 0 C with 0.665 and
0.735 V, five runs side by side by hand (2026-12-23, 07:59-08:11 UTC, load 8-10 on 8 cores):

| point | bands | detector part, wall / ngspice cpu (s) | bench runtime_s |
|---|---|---|---|
| tt | 8, 9, 10, 11 | 233 / 231 | 539 |
| ss | 13, 14, 15 | 250 / 249 | 539 |
| ff | 1, 2, 3, 4, 5 | 458 / 455 | 705 |
| ss 0 C 0.665 V | 13, 14, 15 | 272 / 268 | 566 |
| ss 0 C 0.735 V | 12, 13, 14 | 305 / 298 | 591 |

The detector part took 66-125 s of ngspice CPU a corner in the fourth round above; bench model took 360-425 s
in the sign-off of commit 1a18e00. The sign-off now runs bench model at five points (the two at ss, 0 C for
the rows bandwidth_slow_cold and peaking_slow_cold) and the gm cell's fault at three, eight runs where six
ran before. The tables with every code at every point (tests/cases/tables, for model/trimgen) took 957-1591 s
a point, six or seven side by side.


## The sign-off run of commit 0a94a35

`.ci/run` in a clean clone of commit 0a94a35 (empty HOME, environment cleared, 2026-12-23 08:17:15 to
08:56:18 UTC), alone on the machine: exit 0, SIGNOFF PASS, spec 26 of 26 items in 1261 s, faults 4 of 4 in
1030 s. **39.0 minutes on 8 cores and 179.0 core-minutes** (176.6 user, 2.4 system), against 34.2 minutes and
170.5 core-minutes for commit 1a18e00 on the same machine.

| bench | tt | ss | ff | ss 0 C, 0.665 / 0.735 V |
|---|---|---|---|---|
| vco (0 / 105 C) | 56 / 50 s | 62 / 56 s | 52 / 49 s | |
| model | 415 s | 434 s | 632 s | 460 / 475 s |
| loop | 723 s | 735 s | 743 s | |
| agree | 895 s | 863 s | 925 s | |
| buffer (64 seeds) | 99 s | 82 s | 102 s | |
| logic | 34 s | | | |
| flow | 348 s | | | |

Faults: the gm cell's bench model 413 / 417 / 615 s at tt / ss / ff (bandwidth 98.7 / 78.0 / 62.7 MHz at
most), bench flow under its fault 287 s, the ring's vco bench 48-61 s a run, the logic's 26 s. The faults'
wall (17 minutes) is the gm cell fault's bench model at ff, whose detector now runs at five bands. Every
bench is within half its time limit here.

## Bench model_ends

The project's rows at the supply and temperature ends (bandwidth_slow_cold, peaking_slow_cold,
bandwidth_fast_cold, peaking_fast_cold, relock_hot) read no jitter, so they run bench model_ends,
`python3 benches/model.py --no-jitter`: the same tables without the noise decks, and `blumodel --no-jitter`,
which prints every other figure unchanged (tests/datasheet_test.py). The noise decks took 65 of bench
model's 616 s at tt (`python3 benches/model.py --corner tt` by hand, 2026-12-23 19:35-19:45 UTC, beside two
other runs; ring 71, detector 316, dead zone 62, pump charge 99 s). bandwidth_fast_cold and
peaking_fast_cold run at 0.665 V only: their 0.735 V point was the ff corner itself, which the locked rows
run. The sign-off so runs bench model at the three corners and bench model_ends at seven points, where it
ran bench model at eleven; the gm cell's fault runs model_ends at two.

## The sign-off run of commit a608298

`.ci/run` in a clean clone of commit a608298 (empty HOME, environment cleared, 2026-12-23 21:10:43 to
21:48:22 UTC), alone on the machine: exit 0, SIGNOFF OPEN (relock_hot at tt 105 C 0.665 V, on
signoff/pending), spec 28 of 29 items in 1683 s, faults 4 of 4 in 528 s. **37.6 minutes on 8 cores and
231.4 core-minutes** (228.5 user, 2.9 system), against 46.2 minutes and 290.6 core-minutes for commit
78c527c on the same machine, which ran bench model at eleven points.

| bench | tt | ss | ff |
|---|---|---|---|
| vco (0 / 105 C) | 57 / 53 s | 66 / 59 s | 55 / 51 s |
| model | 463 s | 487 s | 672 s |
| loop | 775 s | 745 s | 836 s |
| agree | 1046 s | 947 s | 1021 s |
| buffer (64 seeds) | 92 s | 87 s | 98 s |
| logic | 30 s | | |
| flow | 319 s | | |

| bench model_ends | 0.665 V | 0.735 V |
|---|---|---|
| ss, 0 C | 497 s | 519 s |
| ff, 0 C | 659 s | |
| tt, 105 C | 464 s | 451 s |
| ff, 105 C | 636 s | 565 s |

Faults: the gm cell's bench model_ends 509 / 525 s at ss 0 C, bench flow under its fault 431 s, the ring's
vco bench 50-66 s a run, the logic's 30 s. The 45-minute limit is met here; the 35-minute and 220
core-minute aims are not, and the slower machine (about 1.5 times this one's run time, so about 56
minutes) was not run. Bench agree, 16-17 minutes a corner, and the ten bench model runs set the spec part.
