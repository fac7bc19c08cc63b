# Loop and agree benches

Bench loop (benches/loop.py, `make loop CORNER=...`) runs the whole transistor PLL from a start off lock in
phase and frequency; bench agree's transistor part (benches/agree.py) runs the same deck started locked and
steps the reference. Both print progress to stderr and figures as `name = value` on stdout.

## How bench loop starts

| step | what | cost at tt |
|---|---|---|
| locked state | today a lean ring (taps loaded by benches/tapload.sp, vctl from a source): the lowest band that reaches N f_ref at mid-window, vctl by secant to 2e-4, K_v from a point 15 mV above. With the model this one function (`locked_state`) becomes a lean ring characterisation and `model/blumodel --tables DIR --state N` | about 10 lean runs of 4.5 ns |
| reference driver | the source's PWL edges (20 ps) through two tapload inverters (lvt, nfin=2) on their own supply; a lean deck with ref's real loads (detector, reference divide-by-2) gives the delays to ref, to the sampler's hold gate and to r2, and the detector's sign (which crossing the loop locks on) | 1.6 ns |
| start frequency | vctl and the Rz-Cz junction moved by 5e-4 f / K_v; a lean phase run (ring with its real tap loads: sampler, divider, buffer, spine) checks the frequency over 3-11 ns and corrects once if it misses 1 + 5e-4 by more than 1e-4 | 11 ns each |
| start phase | the reference edge whose r2 edge meets div_out's first counted edge gets its hold edge on the ring's locking crossing nearest there; that crossing family, at the first reference edge after 1.5 ns, gets the hold edges 25 ps after it (the ring leads and is fast); pfd_rst falls 1 ns before the meeting edge | - |
| whole deck | N = 20 at tt and ss, 16 at ff; `method=trap chgtol=1e-17 reltol=4e-3`, 2 ps maximum step; 50 ns to settle, window 50-150 ns | 150.5 ns (152 ns in the runs below) |

The figures: tie_pp_ps, spur_dbc, spur_half_dbc (meas/blumeas tie), power_mw (the loop's own supply; the
spine and the reference driver have theirs), with the state, the start (start_fast_ppm), FLL pulses in the
window, deck_cpu_s_per_ns and runtime_s. `--pul-off` (by hand) holds pul_en low: the sub-sampling loop open.

## How bench agree's transistor part starts

As bench loop, with no offset: the ring within 2e-5 of N f_ref in the lean phase run (up to three
corrections), the hold edges on the locking crossing, the reference's edges 10 ps later from 5 ns, 155.5 ns
in all. e(t) is each output rising edge's time less its place on the grid of period 1/(N f_ref), relative
to its mean over the 4 ns before the step (positive: the output late). `agree(run, tables, state, n)` takes
the model's state (`blumodel --state`), runs the deck, reads the model's e(t) (`blumodel --step N --step-ps
10 --at-ns 5 --for-ns 150`) and prints step_error_pct = 100 max |e_tr - e_model| / 10 ps over the 150 ns.

## Results

| run | corner | tie_pp_ps | spur_dbc | spur_half_dbc | power_mw | deck s/ns | runtime_s |
|---|---|---|---|---|---|---|---|
| `python3 benches/loop.py --corner tt --dir /tmp/loop/run_tt`, 2026-12-20, blocks of 13:37 | tt, N = 20, band 11, pw 3 | 0.683 | -52.19 | -71.07 | 0.857 | 6.65 | 1100 |
| `python3 benches/loop.py --corner tt --pul-off --dir /tmp/loop/run_tt_puloff`, 2026-12-20, blocks of 13:37 (pulser disabled) | tt, N = 20, band 11 | 9.778 | -46.68 | -48.41 | 0.852 | 7.94 | 1342 |
| `python3 benches/loop.py --corner tt --dir /tmp/runs/loop_tt`, 2026-12-20, commit 9e3b2d2 (ring with its plates held) | tt, N = 20, band 11, pw 3 | 4.214 | -47.35 | -62.36 | 0.890 | 9.06 | 1486 |
| `python3 benches/loop.py --corner tt --pul-off --dir /tmp/runs/loop_tt_puloff`, 2026-12-20, commit 9e3b2d2 (pulser disabled) | tt, N = 20, band 11 | 40.261 | -45.42 | -35.86 | 0.891 | 7.68 | 1323 |

The pulser-disabled run is review F2's check. On the blocks of 13:37 it passed the lock row, which it
should fail: with the sub-sampling loop open, vctl stayed at its start (0.2939 V), the pump never fired,
and the output drifted only 9.3 ps over the window, as a ring 0.9e-4 slow, not 5e-4 fast. The ring then
slowed by itself after start (its off band capacitors' far plates floated and settled for more than 40 ns,
doc/failures.md). Once the ring held its plates (resistors to vdd, blocks/ring.sp), the same run with the
pulser disabled gives tie_pp_ps 40.3: the row (at most 20 ps) fails, as it must with no phase loop, while
the pulser-enabled run of the same commit meets it at 4.2 ps. The deck's CPU per simulated ns in these two
runs (9.06 and 7.68 s/ns) was read on a machine running other simulations beside them.

That run used the blocks as they stood at 13:37 on 2026-12-20: the reworked ring (56 transistors) and a
48-transistor pulser, both then being reworked; the lean ring gave vctl 0.2932 V and K_v 5.53 GHz/V, the
start ran 501 ppm fast, r2 led div_out by 50 ps at every comparison and the pump never fired.

Bench agree's transistor part alone, `python3 benches/agree.py --corner tt --dir /tmp/loop/agree_tt`
(2026-12-20; the ring as it stood at 14:19, band 11, vctl 0.2986 V, the lean phase run 4.7 ppm from
N f_ref after one correction): e(t) after the 10 ps step, relative to its mean over 1-5 ns.

| after the step | 1 ns | 10 ns | 20 ns | 50 ns | 100 ns | 146 ns |
|---|---|---|---|---|---|---|
| e (ps) | 1.2 | 2.2 | 3.3 | 5.2 | 6.4 | 4.7 |

It never reaches 10 ps: the response is slow and then falls back from 6.4 ps at 100 ns, and before the
step e already moved 4.4 ps peak-to-peak (from -3.1 ps at 1 ns), as the ring's frequency settles after
start (doc/failures.md). The deck ran 7.38 s/ns, the bench 1268 s. The comparison with the model waits for
the corner's tables.

## Run cost (CPU seconds per simulated ns, one ngspice thread)

| deck | slice | s/ns |
|---|---|---|
| first deck (172-transistor pulser, four 12-fin spine inverters, reference from an ideal source), trap, chgtol 1e-17, 2 ps | 0-6 ns | 15.45 |
| the same, reltol 2e-3 / 4e-3 | 0-6 ns | 12.28 / 10.46 |
| the same, Gear at 2 ps / at 4 ps | 0-6 ns | 23.0 / 23.2 |
| the same, 3 ps with reltol 2e-3 (edges 1.5 ps from the 2 ps run) | 0-6 ns | 10.69 |
| the same, vntol 1e-5 / abstol 1e-10 / trtol 14 | 0-6 ns | 15.44 / 14.53 / 11.98 |
| this bench's deck on the first deck's blocks, reltol 4e-3 | 0-6 ns | 11.61 |
| this bench's deck, reworked ring, 48-transistor pulser, reltol 4e-3 | 0-152 ns | 6.65 |
| the same, pulser disabled / agree's deck (155.5 ns), heavier machine load | whole run | 7.94 / 7.38 |

The slices ran the first bench's whole_deck (benches/loop.py as committed before this bench) to 6 ns at
tt, N = 20, band 12, with `acct` added to the options, on 2026-12-20, beside other simulations on the same
machine; CPU time of the ngspice process. reltol 4e-3 moved the output
edges by at most 0.35 ps over 2-6 ns against reltol 1e-3, where the 1 and 2 ps steps differ by 2.3 ps
(doc/stepcheck.md). The first sign-off's loop ran about 10 s/ns over its whole run.

## The loop at ss in the clean-clone sign-off (commit ca80cc1, 2026-12-20)

Bench loop at ss (N = 20, band 15, vctl 0.300 V) read tie_pp_ps 33.9: the output's timing error ramps
from +7 to -11 ps across the window. Read from the same run's raw file (meas/blumeas on
build/signoff/blusampler/spec/loop/ss/loop.raw): the pump's down output fires at every comparison from 95
ns on (every 8 ns, 7 pulses in the window; also at 23, 31 and 39 ns), while vctl stays at 0.297-0.299 V.
The sampler pulls the ring up and the frequency loop pulls it down each comparison: the sampler holds a
zero that lies beyond the wide dead zone, the case of review R1. In the bench the reference's edges are
placed on the ring crossing nearest to where r2 meets div_out, which at tt leaves r2 50 ps ahead of
div_out, inside the window; at ss the divider's delay is about 16 ps longer (62.6 ps against 46.8) and
the chosen crossing evidently leaves the comparison outside it. Not yet repaired: the bench should take
the divided phase from the model's locked state (the narrow-window acquisition centres it before the
pulser turns on), and the wide window's margin at ss should be checked against T_vco/2 + 50 ps.
