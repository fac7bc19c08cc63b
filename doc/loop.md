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
| start phase | the reference edge whose r2 edge meets div_out's first counted edge gets its hold edge on the ring's locking crossing nearest there; that crossing family, at the first reference edge after 1.5 ns, gets the hold edges 25 ps after it (the ring leads and is fast); pfd_rst falls 100 ps after ref's rising edge one cycle before the meeting edge, where the logic's ref-domain flop lets it go, so that r2 first rises at the meeting edge | - |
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
| `python3 benches/loop.py --corner ss --dir /tmp/ss-lock/loop_ss`, 2026-12-20, commit ab945bf with pfd_rst released after a rising ref edge (pump unchanged) | ss, N = 20, band 15, pw 3 | 234.416 | -29.37 | -20.74 | 0.670 | 9.22 | 1508 |
| `python3 benches/loop.py --corner tt --dir /tmp/ss-lock/loop_tt`, the same | tt, N = 20, band 11, pw 3 | 1.778 | -48.47 | -61.33 | 0.886 | 9.17 | 1499 |
| `python3 benches/loop.py --corner ff --dir /tmp/ss-lock/loop_ff`, the same | ff, N = 16, band 0, pw 3 | 10.818 | -55.90 | -50.28 | 1.239 | 9.72 | 1596 |
| `python3 benches/loop.py --corner ss --dir /tmp/ss-lock/loop2_ss`, 2026-12-20, the same and the pump's sram switches | ss, N = 20, band 15, pw 3 | 1.363 | -44.93 | -68.67 | 0.666 | 10.08 | 1656 |
| `python3 benches/loop.py --corner tt --dir /tmp/ss-lock/loop2_tt`, the same | tt, N = 20, band 11, pw 3 | 1.634 | -49.23 | -60.96 | 0.884 | 11.45 | 1865 |
| `python3 benches/loop.py --corner ff --dir /tmp/ss-lock/loop2_ff`, the same | ff, N = 16, band 0, pw 3 | 11.537 | -54.51 | -49.58 | 1.238 | 11.88 | 1958 |
| bench loop in the clean-clone sign-off of commit e57c0ea (2026-12-20) | tt / ss / ff | 1.627 / 1.363 / 11.539 | -49.26 / -44.93 / -54.36 | -61.12 / -68.67 / -49.61 | 0.884 (tt) | 9.37 / 9.16 / 9.29 | 1622 / 1594 / 1602 |

The runs in /tmp/ss-lock shared the machine with up to six other simulations, so their CPU per simulated ns
(9.2-11.9 s/ns) and run times are not the deck's own cost.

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
from +7 to -11 ps across the window, the pump's down output fires at every comparison from 95 ns on while
vctl stays at 0.297-0.299 V. The start plan was not the cause: it put div_out's first counted edge 30 ps
after r2 at ss as at tt (14.699 against 14.669 ns), inside the 205 ps window. Two faults were, read from
that run's raw file and from reruns of its deck with more nets saved (meas/blumeas, 2026-12-20):

| fault | what the raw files show | repair |
|---|---|---|
| the bench released pfd_rst 1 ns before the meeting edge, in ref's low phase | the reference divide-by-2's output floats there (its last TSPC stage holds no level while ck is low) and the PFD's own recharge of its x node, through a PMOS gated by r2, kicks it to 0.16 V; at 105 C the PFD's dynamic y node leaks through the NMOS gated by that 0.16 V from 0.665 to 0.3 V in 700 ps, so up rose at 14.33 ns, before r2's edge. upg then ran 200 ps, vctl jumped from 0.300 to 0.394 V and the next divider edge came 264 ps early. At tt r2 is kicked alike and y sagged to 0.50 V of 0.70 by the edge, without firing | start_plan releases pfd_rst 100 ps after ref's rising edge one cycle before the meeting edge, where the logic's ref-domain flop lets it go: r2 is then driven low while the PFD recharges. A rerun of the deck to 24 ns so released: r2 stays below 32 mV, y above 0.649 V, no upg or dng |
| the idle pump leaked 0.36 uA into the filter at ss | between the detector's pulses the filter (Cp v(vctl) + Cz v(z)) gained 1190 aC each reference cycle, while the detector's pulses gave -12 to +114 aC (the ss table's largest is 280 aC); the pump alone at 105 C, vctl = z = 0.30 V, puts 58 nA into vctl and 299 nA into z (its lvt switches' off leakage, the source stacks staying biased on), against 4 nA at tt and -3 nA at ff. With only the pfd_rst repair the ring ran away fast from the start, slipped a cycle at 70 ns and the pump fired from 102 ns: tie_pp_ps 234 | blocks/cp.sp: the eight switches (four outputs, four replicas) are sram devices; the idle pump then leaks 28 nA at ss, 0.6 nA at tt, 0.08 nA at ff (.op, vctl = z = 0.30 V) |

The block deck benches/fll_cp.sp at each corner before and after the pump's change (ngspice on the corner's
header, 2026-12-20): I_v at 0.35 V 81.0 to 76.4 uA (ss), 81.0 to 77.9 (tt), 82.3 to 80.1 (ff), I_z the
same ratio (5.14); window deviation 4.8 / 2.0 % (ss), 2.6 / 1.9 (tt), 2.8 / 2.1 (ff), as before; up/dn
mismatch 7.9, 5.9, 6.9 % (was 8.0, 6.2, 7.1); cp_off_leak_max_na (into vctl only) 60.7 to 4.8 nA at ss.
The deck reads no leakage into z, where five sixths of it goes.

Bench agree at ss in the same sign-off slipped for the first of these reasons: its raw file shows upg at
14.538 ns before r2's edge at 14.675 ns and the next divider edge 7.73 ns after the first, the same
false up pulse; it starts with start_plan, so it takes the same release, and the same pump.
