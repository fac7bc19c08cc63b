# Bench agree: the model against the transistors after a reference step

Row agreement (specification, step_error_pct, at most 20 %): the corner's whole transistor deck started on
its lock point, the reference's edges 10 ps later from 5 ns, and the output's timing error e(t) over the
150 ns after the step against the model's (`model/blumodel --tables DIR --step N --step-ps 10 --at-ns 5
--for-ns 150`) on the tables measured at the same corner: 100 max |e_tr - e_model| / 10 ps.

## Commands

| what | command |
|---|---|
| the bench (tables, model state, transistor deck, comparison) | `signoff sim signoff/blusampler.toml agree --corner tt` |
| the same by hand | `python3 benches/model.py --agree --corner tt --dir DIR` |
| tables only | `python3 benches/model.py --corner tt --tables-only --out DIR` |
| transistor part and comparison on tables made before | `python3 benches/agree.py --corner tt --tables DIR --dir RUN` |
| the model alone | `model/blumodel --tables DIR --step 20 --step-ps 10 --at-ns 5 --for-ns 150` |

A run folder keeps agree_tr.txt (each output edge: time, e) and agree_model.txt (the model's lines on the
deck's time axis). N is 20 at tt and ss, 16 at ff.

## How the comparison is made

- The deck starts from the model's locked state (band, pw, vctl, vz) through bench loop's start
  (benches/loop.py, start_plan, no offset): vctl set in a lean phase run for N f_ref within 2e-5, the
  hold edges on the tables' lock phase. The lean phase run and the whole deck start from one snapshot of
  the ring's 34 nets (taps, tail, V-to-I nodes, band plates), taken at the end of a lean deck that ran
  until the ring's period and swing were steady (doc/loop.md), so the ring runs at its settled frequency
  and phase from t = 0 in both, on one timeline.
- Start check (benches/agree.py, settle_start): the lean phase run holds ref low, so its sampler only
  tracks; in the whole deck it also holds, which slows the ring. Twice, the whole deck runs without the step
  to 0.5 ns after the last hold edge before 12.5 ns (11.16 ns at tt, at most 13); over the two reference cycles after 2.5 ns the output's timing error less what vctl's own
  excursions give through K_v is a straight line whose slope is the ring's residual frequency, and the
  detector's charge at the hold edges (Cp vctl + Cz vz across each edge) over K_d is the phase off the
  deck's own lock point. vctl and vz move by the residual over K_v, the reference's edges by the phase.
  The last check's residuals are printed as agree_start_ppm and agree_start_phase_rad; a residual
  frequency outside 2e-5 fails the bench before the deck runs, as does a lean phase run still outside 2e-5
  after its three corrections (review H1). A deck that stops fails the bench (H2).
- The check runs and the deck add `rshunt=1e12` to bench loop's options: without it the deck's operating
  point failed at tt (nodes with no DC path); 1e12 Ohm on the deck's nodes is a time constant of 0.1 ms
  or more. They also take bench loop's op_hold (the divide-by-2's reset state and the pulser's off trim
  nodes held while the operating point is solved), since rshunt alone let one loop deck through and failed
  the next (doc/failures.md).
- e_tr is taken relative to its mean over the 4 ns before the step (agree_pre_pp_ps: its peak-to-peak
  there).
- The model's reference edges fall at 0, 4, 8 ns of its own time, the deck's where the start put them
  (2.62 + 4k ns at tt). Each model line (its output's timing error at one reference edge) is compared
  with e_tr at the deck's hold edge of the same reference cycle, counted from the first stepped edge. The
  earlier comparison took e_tr at the model's own times, 1.33 ns into each of the deck's cycles at tt,
  where the deck had already taken most of that cycle's correction.

## What the sign-off run showed (no new transistor runs)

From the clean-clone sign-off run of 2026-12-20 (kept run folders of `signoff sim signoff/blusampler.toml
agree --corner tt`, and ff): tt 55.1 %, ff 36.2 %; at ss the deck slipped a cycle (its start is bench loop's).

| check | tt (N = 20, band 10) | ff (N = 16, band 0) |
|---|---|---|
| e_tr from vctl(t) alone: e = -(K_v/f) int vctl dt + b t + c, 5-150 ns | K_v 4.92 GHz/V (ring.csv 4.74), rms residual 0.13 ps | K_v 3.96 GHz/V (ring.csv 3.95), 0.05 ps |
| deck's charge per cycle / detector.csv, at 0.27, 0.20, 0.11, 0.04 rad | 1.42, 1.40, 1.28, 1.00 | 0.96-1.01 once the start's phase is allowed for |
| the same against a curve measured at the deck's vctl (0.376 V, band 10, 5 GHz) | 0.96, 0.97, 1.07, 0.91 | - |
| e_tr before the step | rose 4.1 ps over 1-4.8 ns, flat 4.8-6.6 ns | 0.5, -0.3, 0.5 ps at 1, 4, 7.5 ns |
| start | vctl 0.19 mV under the deck's lock value: the ring 2.5e-4 slow; vctl climbed 0.19 mV over the 150 ns and e_tr overshot to 12.4 ps | the first reference edge at 0.03 ns, before the ring runs, kicked vctl +1.5 mV; the ring then stood 0.05 rad (2 ps) early and e_tr settled near 12 ps, not 10 ps |

So the ring side of the model holds (K_v within 4 %). The detector side did not: detector.csv had no
point between 0.15 and 0.6 rad, where a 10 ps step lands (0.25-0.31 rad) and the curve bends over, and at
tt it was measured at vctl 0.276 V (4.5 GHz) while the N = 20 loop runs at 0.376 V, where the charge at
0.2-0.3 rad is 25-30 % larger (the sampled swing follows the ring's current). At ff the table's point
(0.361 V) sits near the loop's (0.334 V) and agrees. The transistor side was not started locked: a
frequency residual at tt, a phase offset at ff, and the 1.33 ns misalignment of the comparison.

## Attempts

| # | change | run (date 2026-12-20) | tt | ff | what it showed |
|---|---|---|---|---|---|
| 0 | none | clean-clone sign-off, `signoff sim signoff/blusampler.toml agree --corner tt` (and ff) | 55.1 | 36.2 | the diagnosis above |
| 1 | comparison by reference cycle | kept decks of run 0, the model on its tables, hand comparison | 47.1 | 36.2 | alignment alone is worth 8 points at tt; ff's grid was already within 0.06 ns |
| 2 | + detector.csv with points at +-0.22, 0.3, 0.4, 1.1 rad | kept decks of run 0, tables of `python3 benches/model.py --corner tt --tables-only --out DIR` (and ff) | 40.4 | 36.2 | the chord was 13 % low at 0.27 rad; the rest of tt's gap is the operating point |
| 3 | + a second curve at vctl 0.376 V, band 10 (detector2.csv; the model interpolates in vctl) | kept tt deck of run 0 | 28.0 | - | the model's first cycles now rise 1.9-2.0 ps a cycle, the deck's 2.5 ps: the deck's own 2.5e-4 residual and its 1.3 ps pre-step offset remain |
| 4 | all of the above in the bench, the start check (two runs), detector2.csv at det_vctl_v +- 0.35 of the window | `python3 benches/model.py --agree --corner ff --dir /tmp/agree/run1_ff` | - | 9.9 | met. Start check: -5.9e-5 and 0.050 rad, then -2.4e-6 and 0.027 rad (the phase converges by about half a check); e_tr before the step 0.95 ps peak-to-peak (from +0.6 to -0.3 ps), which puts e_tr 0.4 ps under the model at the step; the largest gap -0.99 ps at 32 ns, where the model rises 1.3 ps a cycle and the deck 1.1-1.25 ps; after 60 ns within +0.45 ps |
| 5 | as 4, with `rshunt=1e12` in the deck's options | tables of `python3 benches/model.py --agree --corner tt --dir /tmp/agree/run1_tt`, then `benches/agree.py --corner tt --tables /tmp/agree/run1_tt/tables --dir /tmp/agree/run2_tt` through a scratch wrapper that adds the divide-by-2's reset .ic to bench loop's reference-driver deck (that deck failed its operating point) | 7.3 | - | met. Start check: -2.05e-4 and -0.016 rad, then +4.1e-6 and +0.021 rad. The model and the deck now take the same correction each cycle (1.9-2.0 ps in the first cycles) and their difference stays at +0.45 to +0.72 ps over the whole window: e_tr before the step still carries the ring's start-up (-2.5 ps at 1 ns, 0.6 ps at 4 ns; agree_pre_pp_ps 3.53), so its 1-5 ns mean sits 0.6 ps under its level at the step |
| 6 | the charge windows of the detector table no longer take in the next cycle's pulse (characterise.py, _place) | `python3 benches/model.py --corner ff --tables-only --out /tmp/agree/tab4_ff`, the model on it against run 4's deck | - | 9.9 | the point at -1.1 rad now reads 1.55e-16 C (was 2e-18 C); the step's range of the curve is unchanged |
| 9 | the ring started from a snapshot of its settled state in the lean phase runs, the check runs and the deck (benches/loop.py, ring_snapshot) | `python3 benches/model.py --agree --corner tt --dir /tmp/snap/agree_tt` (and ff), 2026-12-21 | 2.5 | 8.0 | met. agree_pre_pp_ps 0.47 (tt) and 0.79 (ff), was 3.53 (tt, run 5) and 0.95 (ff, run 4). Start check at tt: -1.96e-4 and -0.0125 rad, then +3.7e-6 and +0.0214 rad; at ff: -5.62e-5 and -0.0158 rad, then +2.6e-6 and +0.0068 rad. Largest gap +0.25 ps at 35 ns (tt), +0.80 ps at 44 ns (ff) |

At ss (N = 20, band 15), on the tables of commit 68fe5fd (`python3 benches/model.py --corner ss --tables-only
--out DIR`, copied to tests/cases/tables/ss), with bench loop's repaired start (pfd_rst after ref's edge) and
the sram pump:

| # | change | run (date 2026-12-20) | ss | what it showed |
|---|---|---|---|---|
| 0 | none | clean-clone sign-off of commit ca80cc1 | slip | a false up pulse at the PFD's release (bench loop's start, doc/loop.md) |
| 7 | attempts 1-6 and the repaired start | `python3 benches/agree.py --corner ss --tables DIR --dir /tmp/lead/agree_ss2` | 22.7 | start check +8.3e-6, 0.017 rad; e_tr before the step rises from -3.4 to +1.6 ps over 1-5 ns (the ring's start-up), agree_pre_pp_ps 4.92. After the step e_tr follows the model within 1 ps to 50 ns (10.1 against 10.8 ps), then falls to 8.0 ps at 150 ns while the model holds 10.3: the largest gap, -2.27 ps, is at the window's end |
| 8 | + the Rz-Cz junction started at vctl + I_z Rz, I_z measured in the check runs (the idle pump's leakage into the junction, 23.7 nA at ss, holds the junction 0.34 mV above vctl at lock; started at vctl it settles over Rz Cz, about 90 ns) | the same command, `--dir /tmp/lead/agree_ss3`, with that change in benches/agree.py (not kept) | 33.6 | the late drift fell (-0.94 ps at 150 ns) but the start check left -0.044 rad and +14.8e-6, and e_tr rose more slowly than the model (1.4 against 2.1 ps at 10 ns, 6.0 against 9.4 at 30 ns); reverted |
| 9 | attempt 7 with the ring started from a snapshot of its settled state (benches/loop.py, ring_snapshot) | `python3 benches/model.py --agree --corner ss --dir /tmp/snap/agree_ss`, 2026-12-21, on its own tables | 28.8 | start check -2.80e-4 and -0.039 rad, then +3.1e-6 and +0.017 rad; e_tr before the step flat within 0.64 ps (agree_pre_pp_ps, was 4.92). After the step e_tr rises more slowly than the model (1.53 against 2.05 ps at 10.7 ns, 8.45 against 9.39 at 30.7 ns), reaches 9.85 ps at 50.7 ns (model 10.84), then falls to 7.43 ps at 150.7 ns while the model holds 10.31: the largest gap, -2.88 ps, at the window's end. vctl's mean over 4 ns sits 15-30 uV above the start's from 40 ns on (the ring 1-2e-5 fast), the junction's settling of attempt 8. Attempt 7's start-up ramp had put its 1-5 ns reference mean under e_tr's level at the step, which raised e_tr against the model after the step and hid part of this |
| 10 | 9 + attempt 8's junction start: each check run saves the junction, I_z = (Cz dvz - int (vctl - vz)/Rz dt) / dt over its last 10 ns, the junction restarted at vctl + I_z Rz, the phase from the saved junction's charge | `benches/agree.py --corner ss --tables /tmp/snap/agree_ss/tables --dir /tmp/snap/agree_ss_jn` through a scratch wrapper that replaces settle_start (not kept), 2026-12-21 | 31.1 | I_z 23.1 then 23.6 nA (junction 0.34 mV above vctl). Start check -2.80e-4 and -0.118 rad (the leak's charge now counted: the static phase offset that removes it), then +3.3e-6 and +0.0027 rad: converged. agree_pre_pp_ps 0.82. The late drift is gone (e_tr within 0.34-0.52 ps of the model from 75 to 150 ns) but e_tr rises more slowly than the model from the offset (0.57 against 2.05 ps at 10.7 ns, 6.42 against 9.39 at 30.7 ns): the largest gap, -3.11 ps, at 22.7 ns |

The row is met at tt and ff and missed at ss by these recorded attempts; the best ss figure is attempt
7's 22.7 %. With the ring's start-up taken out of the 1-5 ns before the step (attempt 9, the code now),
what is left at ss is the idle pump's leakage into the junction, which the model does not carry: started
at vctl, the junction's settling makes the deck drift 2.4 ps over the last 100 ns (attempt 9); started
settled, the deck locks with the static phase offset (0.12 rad) that removes the leak each cycle, and from
there its step response is slower than the model's from zero phase (attempt 10).

Runs 4 and 5 used the tables with the faulty -1.1 rad point (run 6's fix came after); the step never
reaches that phase. Run 4 ran without `rshunt`, which only helps the operating point.

## Effect on the model's other rows

The second curve raises the model's detector gain wherever the loop locks above det_vctl_v (tt) and lowers
it below (ff). `model/blumodel --tables DIR`, 2026-12-20, bw_mhz for N = 16..20 (row: 15 to 25 MHz):

| tables | N = 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|
| tt, sign-off run (one curve) | 19.3 | 18.0 | 20.7 | 22.5 | 20.8 |
| tt, /tmp/agree/run1_tt/tables (two curves) | 20.0 | 19.3 | 22.2 | 23.8 | 22.8 |
| ff, sign-off run (one curve) | 20.0 | 20.2 | 21.3 | 22.2 | 23.4 |
| ff, /tmp/agree/tab4_ff (two curves) | 18.8 | 19.7 | 21.2 | 22.2 | 23.5 |

The committed tables of the logic bench and the model cases (tests/cases/tables) have no detector2.csv;
on them the model gives what it gave before (`make model-cases`: the same lines, 20 passed, 2 failed, as
before this change).

## Still open

- The clean-clone sign-off of commit 86be663 (2026-12-20) read step_error_pct 7.2 at tt, 12.0 at ff and
  22.7 at ss: met at tt and ff, missed at ss (attempts 0, 7 and 8 above). With the ring started from its
  snapshot (attempt 9, `python3 benches/model.py --agree --corner C --dir /tmp/snap/agree_C`, 2026-12-21):
  2.5 at tt, 8.0 at ff, 28.8 at ss; agree_pre_pp_ps 0.47, 0.79, 0.64.
- The check runs now take the frequency within their aim after the first run: the second run reads
  +3.7e-6 (tt), +2.6e-6 (ff), +3.1e-6 (ss), against 2e-5; the first read -1.96e-4, -5.62e-5, -2.80e-4 (the
  sampler's holds in the whole deck). The phase is not: -0.0125, -0.0158, -0.039 rad in the first run and
  +0.0214, +0.0068, +0.0172 rad in the second, the sign flipped: the phase is a mean over cycles in which
  the slow ring drifts, and once the frequency correction removes that drift the phase correction, which
  took it out too, overshoots. At ss with
  the junction's charge measured (attempt 10) the phase converged to 0.0027 rad.
- Run cost: the two check runs add about 26 ns of whole deck and the second curve about 2 min of tables;
  bench agree takes 27-40 min a corner on a loaded machine against the architecture's 16 core-min.
- The model carries no pump leakage. At ss the idle pump's 24 nA into the junction is a steady load that
  the transistor loop holds with a static phase offset (0.118 rad measured in attempt 10's first check
  run, about 0.14 from K_d at pw 3): the deck either drifts while its junction settles (attempt 9) or,
  started settled, steps from that offset (attempt 10). Agreement there needs the idle pump's junction
  current in the tables (pump.csv has the pump's on currents only) and in the model.
- Run cost of the start: the ring snapshots (12 ns lean decks, 24 ns from the kick at tt and ss) and the
  phase runs took 291 / 297 / 180 s of ngspice CPU at tt / ss / ff (was the phase runs alone, about
  48 s each), the two check runs 267 / 253 / 242 s, the deck 1403 / 1421 / 1419 s (9.0-9.1 s/ns, four
  runs side by side); the tables 501 / 526 / 537 s.
- With the dead zone read in 0.5 ps steps and the flags' measured minimum (tables of commit 8279fc0), the
  model's side of the bench is unchanged: `blumodel --state N` and `blumodel --step N --step-ps 10 --at-ns 5
  --for-ns 150` (N = 20, 20, 16 at tt, ss, ff) on the new tables against the binary and tables of commit
  e8f4ade differ by at most 1e-4 ps in e(t) and 3e-9 rad in the locked phase, so the figures above stand.

## After the frequency loop's redesign

In the clean-clone sign-off of commit 18014a4 (`.ci/run`, 2026-12-21, SIGNOFF PASS), with the steered
pump's idle currents carried and the detector's curves measured at the loop's band for every code (review
H12): step_error_pct 2.5 at tt, 2.6 at ss, 5.0 at ff. The row is met at every corner and has left
signoff/pending.
