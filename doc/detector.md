# Detector tables: every pulse code at every band the loop uses

The model reads the detector as a charge per reference cycle against the ring's phase, one curve for each
pulse code, at two vctl of each band the loop uses at the corner (detector.csv, detector2.csv, columns
band, vctl_v, pw, phase_rad, charge_c; the detector's rows of blocks.csv; architecture section 7). The
detector's gain falls by about a sixth from the lowest band in use to the highest, so a curve set of one
band does not serve the others: the model stops on a band its tables lack. Every code's curve is its own
measurement (review H12).

## What the step measures

`detector_table` in benches/characterise.py, called by `all_tables` after the ring table:

| step | what | deck |
|---|---|---|
| loop point | N from bench loop's N_OF_CORNER (20 at tt and ss, 16 at ff); the divider's timing at the band the ring table gives for N f_ref nearest the window's middle, the divider on the pre-run's taps p2, n2 replayed; then the model's own search, `model/blumodel --search N`, on the full ring table, the filter, vmid and that timing. Its band and code are the loop's; where its band differs, the pre-run and the divider run again there | det_pre, divider_replay |
| pre-run, first vctl | the vctl where that band reaches N f_ref (ring table, interpolated); the ring, sampler, gm cell and rdiv2's clock input chain on ref, with the hold edge walked through 2 pi in 12 cycles: the held zero and common mode, the reference driver's delay, and the taps p1, n1 (and p2, n2 for the divider) | det_pre |
| replay | p1 and n1 (p2 and n2 for the divider) fitted as Fourier series (11 harmonics) at the ring's frequency over the pre-run's settled part; the fit's rms residual must stay under 1 % of the swing | - |
| zero | code 3 (REF_CODE) at four phases about the held zero (+-0.12, +-0.04 rad), taps replayed: the charge's falling zero, which lay 0.050-0.058 rad after the held one at every corner | det_curve.sp, live = 0 |
| curves | every code at the same 13 phases about that zero (pi, +-1.5, +-0.4, +-0.27, +-0.15, +-0.05, +-0.02 rad); one 0.8 ns cycle a point, the code changed in ref's low half, codes inner so no phase falls between cycles | det_curve.sp, live = 0 |
| check | code 3 at six phases (+-0.38, +-0.15, +-0.05 rad) with the ring running (2 ps): each curve from its own falling zero, the running ring's charges against the replayed curve; the step fails beyond 5 % of the curve's charge at 0.38 rad, or a shift of the zeros beyond 0.05 rad. The lock point, lock_phase_rad, is the running ring's zero | det_curve.sp, live = 1 |
| held check | the loop's code at +-0.05 and +-0.02 rad of the curves' placement, taps replayed, in whole reference cycles (ref at f_ref: the whole number of ring periods nearest 4 ns, ref high for half of it, the charge over the cycle), each phase held for two cycles; the step fails where the last cycles' chord over +-0.02 rad leaves the curve's chord at the same placed phases by more than 5 % (det_held_kd_pct, det_held_q_c: the largest charge difference, det_held_move_c: the largest move between held cycles) | det_curve.sp, live = 0 |
| second vctl | 0.35 of the control window towards its far side, same band: a 4-cycle pre-run for the taps, then every code at the same 10 phases, placed about the first zero moved by the held zeros' difference | det2_pre, det_curve.sp |
| other bands | every other band the model's search picks for N = 16..20 (`blumodel --search`): its pre-run, zero and curves at the vctl where its lowest N reaches N f_ref, the second curve at its highest N's vctl (0.35 of the window where one N uses it or the two lie within 20 mV); no running-ring check, which the loop point's band makes for the step | det_pre_bB, det_curve.sp |

Bench model measures code 3 and the codes the trim gives at each band's offsets and the offsets either
side (`band_codes`); `--all-codes`, by hand, measures all eight, which model/trimgen needs. Each cycle's
charge is the deck's own trapezoid integral of the current into the filter (a 1 fF meter from 0 V), and
its phase is the replayed ring's at ref's edge as the deck measured it. All eight codes are in the trimgen tables: model/trimgen scores bandwidth and peaking for every code at every corner
and N before it fills the trim table, and the PW_OVR register can set any code, so no code is out of the
model's reach. Each table's phase 0 is code 3's falling zero at that vctl. K_d of
each code (kd_c_per_rad_pwN) is the slope of the pair of points that brackets that code's own zero; a pair closer
than 0.02 rad fails the step. pul_width_s_pwN is the mean measured width of each code, t_inv_s the least
squares unit delay of (2 + pw) units, pul_start_s code 3's mean start.

New keys in blocks.csv: det_n, det_zero_rad_pwN (each code's zero from code 3's), det_check_pct,
det_check_shift_rad, lock_phase_replay_rad, det_replay_fit_v, det_points. Gone: det_scale_pwN,
det_offset_c_pwN, det_gm_offset_v (the scaling they described is gone). det_ref_code is code 3 (REF_CODE), det_loop_code the loop's code at the loop's N and band.
The loop point's band gives the keys above; each other band B adds kd_c_per_rad_pwN_bB, det_vctl_v_bB and
det2_vctl_v_bB (the model reads the vctl from the detector tables themselves).

### The deck

benches/det_curve.sp is a plain ngspice deck; benches/det_curve.py writes its run file det_run.spice, runs
it and reads its log. Ref carries the reference divide-by-2 as its load: the three inverters of rdiv2's
clock chain from ck, read from the netlist (characterise.r2_ck_subckt, written as r2ck.spice), which is all
of rdiv2 that ref sees; the same chain loads ref in the pre-runs. Each cycle prints one line; the reader fails on an error line, a setup line that
does not match the run, a missing, garbled or repeated cycle, a failed measure, a code bit or a reference
edge off its set value (3 ps), a ring period off by 2 %, a pulse outside its half cycle, or a time-point
count missing. In the replay the phase is computed from the replayed waveform; the deck's own crossings
must agree within 0.03 rad.

| det_run.spice parameter | meaning |
|---|---|
| live | 1: the ring runs at bb0..bb3 and vctl; 0: p1, n1 replayed |
| vctl | the ring's vctl (live = 1) and the filter's start |
| ncyc, cycle, tstop, tmax, tvco | cycles, cycle and charge window (0.8 ns), stop time, largest step, ring period |
| bb0..bb3 | the band's bits |
| wr, pdc, pa1..pa11, pb1..pb11, ndc, na1..na11, nb1..nb11 | the replay: p1 = pdc + sum pa_k cos(k wr t) + pb_k sin(k wr t), n1 alike |
| sources Vrs, Vpw0..Vpw2 | the reference source's rises and each cycle's code |

Tests: benches/tests/det_curve_test.py (`make test`): the parser on tests/cases/det_curve/two_cycles.txt
and nine garbled forms of it, the cycle checks (swapped codes, an edge 6 ps off, half and twice the ring
period, a count that differs), the Fourier fit and rising zero against known series, the divider deck's
replay source against the fitted series, the placement, the code sources' switching times, the falling
zero and its slope, the check's worst and shift (each in both orders and at twice the error), the
band's vctl, and rdiv2's clock chain read from blocks/rdiv2.sp (and a gate that is no inverter failing).

## Cost

Runs: `python3 benches/model.py --corner C --tables-only --out build/tables_C --dir build/run_C`, commit
28493aa, 2026-12-21, tt and ss side by side at 17:18-17:29 UTC, ff at 17:31-17:42 UTC, beside other work
on the machine. ngspice CPU seconds; the detector part before is doc/cost.md's (2026-12-20, one code whole,
seven scaled, N = 18).

| deck | tt | ss | ff |
|---|---|---|---|
| det_pre (12 walk cycles) | 16.3 | 15.8 | 18.6 (band 1) + 55.3 (band 0 with its divider) |
| det_curve zero (6 cycles) | 11.7 | 13.7 | 17.4 |
| det_curve curve1 (90 cycles) | 164.3 | 148.8 | 150.9 |
| det_curve check, ring running (6 cycles) | 23.0 | 16.7 | 16.2 |
| det2_pre (4 walk cycles) | 9.5 | 9.9 | 9.0 |
| det_curve curve2 (66 cycles) | 123.1 | 119.4 | 100.9 |
| detector part, all, without its divider deck | 348 | 325 | 368 (two pre-runs and the band-0 divider deck) |
| detector part before | 415 | 308 | 454 |
| divider deck (now inside the detector's lap, run once) | 35.7 | 38.7 | 41.1 (band 1) |

The aim of about 250 s at tt is not met: 348 s, 16 % under the part before at tt (and 6 % over it at
ss), while it measures 16 curves instead of two. A cycle costs about 1.8 s (510 points at 2 ps, 170
devices); with the ring replaced the time points barely fell, since the sampler's own edges set the step. At a 5 ps limit the points fell a
third but the slope moved 10 % (doc/failures.md), and a 0.5 ns cycle gave the same charges within 0.35 aC
but only 4 % fewer points. What is left to cut is cycles: the grids are about the fewest that keep a
point near 0.3 rad for every code; a first grid without one (first run of commit 1458b70) read code 3's
second-vctl curve 15 % low at -0.27 rad at tt, where it interpolated a chord.

## Against the committed tables

The committed tables (tests/cases/tables/C, from the blocks of commit 1589912) against the new ones. Charges
in aC at the phase from each table's zero, interpolated as the model does; old codes 2 and 4 were code 3
scaled.

| key | tt new | tt old | ss new | ss old |
|---|---|---|---|---|
| det_band | 11 | 10 | 15 | 14 |
| det_vctl_v | 0.2986 | 0.2763 | 0.2984 | 0.2770 |
| det_f_hz (N) | 5.0 GHz (20) | 4.5 GHz (18) | 5.0 GHz (20) | 4.5 GHz (18) |
| det_ref_code (the loop's) | 2 | 3 | 4 | 3 |
| lock_phase_rad | 1.1739 | 1.1326 | 1.2881 | 1.2999 |
| det2_vctl_v | 0.3966 | 0.3743 | 0.2249 | 0.3505 |
| K_d pw 2, aC/rad | -702 | -755 | -534 | -5269 |
| K_d pw 3, aC/rad | -920 | -944 | -692 | -6559 |
| K_d pw 4, aC/rad | -1110 | -1122 | -805 | -7768 |
| check: worst, zero shift | 1.05 %, +0.0103 rad | - | 0.91 %, +0.0139 rad | - |

The old ss K_d are ten times too large: they came from two points 0.00042 rad apart (det_kd_bracket_rad),
+0.86 and -1.90 aC, where the rounding of the charge sets the slope. Bench agree reads
kd_c_per_rad_pwN for its start check, so at ss it divided the start's charge by a K_d ten times too
large. The new pairs are 0.08-0.10 rad apart, and a pair under 0.02 rad fails the step.

detector.csv, tt, codes 2, 3, 4:

| pw | -1.5 | -0.45 | -0.27 | -0.15 | -0.05 | +0.05 | +0.15 | +0.27 | +0.45 | +1.5 |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 new | 174.7 | 169.0 | 151.8 | 106.8 | 35.1 | -34.7 | -77.0 | -99.6 | -111.9 | -136.2 |
| 2 old | 185.3 | 179.6 | 164.2 | 122.2 | 48.2 | -30.7 | -73.9 | -94.4 | -108.0 | -128.9 |
| 3 new | 213.7 | 204.6 | 176.6 | 118.4 | 35.7 | -53.2 | -103.0 | -130.9 | -148.8 | -176.4 |
| 3 old | 225.2 | 218.0 | 198.8 | 146.2 | 53.8 | -44.9 | -98.9 | -124.6 | -141.5 | -167.7 |
| 4 new | 252.1 | 240.8 | 207.2 | 137.0 | 36.8 | -70.7 | -131.1 | -163.6 | -184.1 | -214.3 |
| 4 old | 262.7 | 254.1 | 231.3 | 168.8 | 58.9 | -58.4 | -122.7 | -153.2 | -173.3 | -204.4 |

detector.csv, ss, codes 2, 3, 4:

| pw | -1.5 | -0.45 | -0.27 | -0.15 | -0.05 | +0.05 | +0.15 | +0.27 | +0.45 | +1.5 |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 new | 223.1 | 195.1 | 148.5 | 91.5 | 37.8 | -15.1 | -58.5 | -101.9 | -139.3 | -185.9 |
| 2 old | 234.2 | 208.9 | 160.1 | 98.3 | 35.8 | -22.9 | -71.2 | -111.5 | -143.2 | -178.0 |
| 3 new | 273.9 | 237.4 | 178.3 | 107.9 | 40.9 | -27.6 | -83.1 | -135.2 | -181.7 | -235.5 |
| 3 old | 285.4 | 254.0 | 193.2 | 116.3 | 38.5 | -34.7 | -94.7 | -144.9 | -184.4 | -227.6 |
| 4 new | 320.0 | 279.1 | 209.9 | 123.5 | 40.2 | -40.2 | -110.4 | -170.6 | -222.6 | -285.2 |
| 4 old | 333.1 | 295.8 | 223.8 | 132.7 | 40.6 | -46.0 | -117.2 | -176.5 | -223.4 | -274.6 |

At the loop's band and vctl the curves lean: at tt the negative-phase side carries 6-19 % less charge
than the old tables gave from -0.15 rad out, the positive side 3-7 % more, and K_d moves -8 to +1 % over
the codes. Each code's zero now lies on its own (det_zero_rad_pwN): from +0.030 rad (pw 0) to -0.034 rad
(pw 7) of the loop's code at tt, +0.062 to -0.018 rad at ss, where the scaled curves shared one zero.
detector2.csv moved more at ss, where the second vctl now lies below the first (0.225 V; it was 0.350 V
above a first at 0.277 V).

At ff (N = 16) the search kept band 1, where the ring table's point for N f_ref nearest the window's
middle was band 0, so the pre-run and the divider ran again at band 1; the old tables were at band 2,
0.361 V.

| key | ff new | ff old |
|---|---|---|
| det_band, det_vctl_v, det_f_hz | 1, 0.2908 V, 4.0 GHz | 2, 0.3608 V, 4.5 GHz |
| det_ref_code, lock_phase_rad | 2, 0.8528 | 3, 0.8618 |
| K_d pw 2 / 3 / 4, aC/rad | -1096 / -1399 / -1699 | -1321 / -1662 / -1990 |
| check: worst, zero shift | 1.11 %, +0.0084 rad | - |

| pw | -1.5 | -0.45 | -0.27 | -0.15 | -0.05 | +0.05 | +0.15 | +0.27 | +0.45 | +1.5 |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 new | 179.2 | 177.1 | 168.4 | 144.6 | 54.8 | -49.5 | -76.4 | -92.7 | -105.4 | -124.2 |
| 2 old | 150.2 | 150.5 | 144.3 | 129.0 | 64.3 | -57.3 | -104.8 | -121.2 | -134.0 | -155.1 |
| 3 new | 219.9 | 216.3 | 199.3 | 166.9 | 54.5 | -70.1 | -107.0 | -129.0 | -142.2 | -163.9 |
| 3 old | 188.9 | 189.4 | 181.6 | 162.3 | 80.9 | -72.0 | -131.6 | -152.3 | -168.5 | -194.9 |
| 4 new | 257.4 | 253.3 | 233.9 | 195.0 | 54.6 | -96.6 | -138.4 | -159.7 | -177.4 | -203.1 |
| 4 old | 225.7 | 226.3 | 216.8 | 193.7 | 96.3 | -86.9 | -158.3 | -183.1 | -202.5 | -234.2 |

At ff K_d falls 12-25 % over the codes (17 % at pw 2, the code the loop runs), and pw 2's positive side
carries a quarter less: -92.7 aC at +0.27 rad against -121.2. That is the large-signal charge review H17
asks about at ff, N = 16, pw 2.

## The model on the new tables

`model/blumodel --tables DIR`, as bench model runs it, on the new tt and ss tables (build/tables_C of the
runs above, with their noise tables) and on tests/cases/tables/C, 2026-12-21; the trim table is the
committed one (rtl/blu_trim.svh), so band and pw are the same in both. new / old:

| corner | N | band | pw | bw_mhz | peaking_db | relock up / dn, ns |
|---|---|---|---|---|---|---|
| tt | 16 | 8 | 2 | 13.48 / 15.05 | 1.35 / 1.26 | 130.7, 141.4 / 130.7, 141.4 |
| tt | 17 | 9 | 2 | 14.58 / 16.22 | 1.28 / 1.19 | 130.7, 141.4 / same |
| tt | 18 | 10 | 2 | 15.74 / 17.24 | 1.20 / 1.14 | 130.7, 141.4 / same |
| tt | 19 | 10 | 2 | 15.61 / 17.60 | 1.21 / 1.11 | 130.7, 141.4 / same |
| tt | 20 | 11 | 2 | 16.81 / 18.86 | 1.14 / 1.06 | 130.7, 141.4 / same |
| ss | 16 | 13 | 4 | 16.97 / 18.81 | 0.91 / 0.76 | 150.5, 157.6 / same |
| ss | 17 | 14 | 4 | 15.19 / 16.72 | 0.97 / 0.83 | 142.6, 157.6 / same |
| ss | 18 | 14 | 4 | 17.63 / 19.50 | 0.89 / 0.75 | 150.5, 149.5 / same |
| ss | 19 | 15 | 4 | 17.96 / 19.75 | 0.87 / 0.75 | 142.6, 157.6 / same |
| ss | 20 | 15 | 4 | 16.35 / 18.01 | 0.93 / 0.82 | 146.5, 149.5 / same |

At ff, on the same footing: N = 16 band 1 pw 2 17.48 / 17.49 MHz, 1.47 / 1.43 dB; N = 20 band 5 pw 2
20.53 / 22.20 MHz, 1.27 / 1.18 dB; relock unchanged (154.5, 165.7 ns at N = 16).

At tt and ss the bandwidth falls 8-11 % at every N and peaking rises 0.06-0.15 dB: the loop's code
measured at its own band, 5 GHz and vctl gives less charge near lock than the old curve of that code
(code 3's at 4.5 GHz, scaled). At tt N = 16 and 17 the bandwidth leaves the specification's 15-25 MHz (13.48 and 14.58 MHz): the trim table, made by
model/trimgen from the committed tables, has to be made again from tables of this step. Relock does not
move by 0.1 ns.


## Bench agree at ss on these tables

`python3 benches/agree.py --corner ss --tables build/tables_ss --dir build/agree_ss` (commit 28493aa's
tables, 2026-12-21 17:42-17:59 UTC, 993 s of CPU): step_error_pct 31.8, against the 20 % limit and 28.5 %
in the last sign-offs on the old tables. The detector curves alone do not close it. After the step both
rise alike for 50 ns (model 10.9 ps, deck 9.6 ps at 50 ns, read from agree_model.txt and agree_tr.txt at the
model's times); then the deck falls steadily, to 7.3 ps at
147 ns, while the model stays near 10.4 ps. A drift that grows with time fits the pump's idle current
into the Rz-Cz junction, which the tables do not carry (review H12's other half); this run does not show it.

## One grid for every code

The first form of this step measured the loop's code (read from the trim) on a denser grid than the other
codes and took its zero as phase 0. The tables then depended on the trim that chose the code: at ff, code
3's K_d read 10 % lower on the sparser grid, so the trim made from a set with code 2 densest chose code 3,
and the set made with code 3 densest put bw at N = 19 and 20 over 25 MHz (20.9-27.1 MHz against 19.1-24.7,
`signoff run --only spec` on commit 799f30e, bench agree's ff tables). Every code is now measured on the
same grid (13 phases then, 11 since doc/cost.md's third round; 10 at the second vctl), and code 3 gives
phase 0 and the check at every corner: the tables no longer depend on the trim. It costs 28 cycles more a
corner (about 50 s).

The tables of commit c6b6f72 (`python3 benches/model.py --corner C --tables-only`, 2026-12-21, 20:16-20:37
UTC, the three corners side by side): the detector part took 446 s at tt, 400 at ss and 590 at ff (two
pre-runs and the band-0 divider deck there), the det_curve decks 373, 331 and 448 s of it; the running-ring
check's worst 3.10 % at tt, 0.20 at ss and 1.61 at ff, within its 5 % bound. det_loop_code in blocks.csv is the code the model's search
picked with the trim of the binary that made the tables (3 at ff then; the trim made from these tables
picks 2 there); nothing reads it.

## Whole reference cycles

The curves take each point in one 0.8 ns cycle, with the code changed between cycles; the loop samples
once in a 4 ns reference cycle and its phase moves slowly near lock. Runs of det_curve.sp by hand
(scratch scripts around benches/det_curve.py's functions on the code of this section, 2026-12-23), ff
devices at 0 C and 0.665 V with the ff passives, band 8 at the vctl where it reaches 5.0 GHz (N = 20,
0.2662 V), code 3, the charge in the last cycle at each placed phase, in aC:

| run | -0.05 rad | -0.02 rad | +0.02 rad | +0.05 rad | chord +-0.02, aC/rad |
|---|---|---|---|---|---|
| 0.8 ns cycle, one a point (the curves) | 39.09 | 7.04 | -28.63 | -48.86 | 892 |
| 0.8 ns cycle, each phase held 3 cycles | 39.03 | 7.05 | -28.59 | -48.81 | 891 |
| 2 ns cycle, held 3 | 39.14 | 7.08 | -28.68 | -48.96 | 894 |
| 4 ns cycle, one a point | 39.18 | 7.11 | -28.68 | -49.00 | 895 |
| 4 ns cycle, held 3 | 39.16 | 7.08 | -28.70 | -48.99 | 894 |
| 0.8 ns, code 3 alone, largest step 1 / 0.5 / 0.25 ps (2 ps in the bench) | | | | | 891 / 892 / 893.5 |

The charges over whole reference cycles include the gm cell's off current over the rest of the cycle,
which the curves add from the pump table's idle current. The first and later held cycles differ by under
0.06 aC at 4 ns and under 0.1 aC at 0.8 ns. With the ring running (4 ns cycles, each phase held 3 cycles,
phases from the deck's crossings) the chord over the same points reads 862-874 aC/rad. With the reference
through two inverters of rvt 3-fin devices instead of the tap-loading rule's, the same placed phases sit
about 0.1 rad earlier on the curve (139.6, 115.0, 76.6, 41.4 aC); that run did not place its points about
its own zero. At the ff corner (0.735 V, 0 C), band 1,
code 2, N = 16, the one-cycle curve reads 988 aC/rad (0.247 uA/rad) over +-0.02 rad of placed phase, and
the running ring held four 4 ns cycles a phase reads 1068 aC/rad on the early side of its zero and 511-722
on the late side: the curve has a knee at the zero, steeper before it.

The transistor loop itself: bench agree at ff by hand (`benches/model.py --corner ff --tables-only
--agree`, then `benches/agree.py --corner ff --tables DIR`, 2026-12-23; band 1, pw 2, N = 16) gave
step_error_pct 6.9 as in the sign-off. The model's e(t) on the same tables with every detector charge
scaled, against the deck's e(t):

| scale of the detector's charges | 0.9 | 1.0 | 1.05 | 1.1 | 1.15 | 1.2 | 1.32 | 1.4 |
|---|---|---|---|---|---|---|---|---|
| rms difference, % of the 10 ps step | 4.92 | 3.64 | 3.34 | 3.30 | 3.47 | 3.79 | 4.84 | 5.61 |
| largest difference, % | 11.1 | 6.9 | 5.0 | 5.1 | 5.6 | 6.2 | 7.4 | 9.5 |

The deck's response lies closest to the model's with the charges 5-10 % above the tables', and further
from it at 1.32 than at 1.0. Bench model keeps the 0.8 ns cycles, which cost a fifth of whole cycles, and
checks them at the loop point's band with the held check above.

