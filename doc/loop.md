# Loop and agree benches

Bench loop (benches/loop.py, `make loop CORNER=...`) runs the whole transistor PLL from a start off lock in
phase and frequency; bench agree's transistor part (benches/agree.py) runs the same deck started locked and
steps the reference. Both print progress to stderr and figures as `name = value` on stdout. `make loop`
runs bench loop through `signoff sim` into build/signoff/blusampler.sim.loop.CORNER, shows the bench's log
(spec/loop/CORNER/command.log there) while it runs, each stage and the deck's simulated time every 30 s
(benches/follow.py), then signoff's own output; the recipe exits with signoff's status.

## How bench loop starts

| step | what | cost at tt |
|---|---|---|
| locked state | band and pw from a lean run of the model's search (below); vctl for N f_ref in that band by secant from vmid to 2e-4 on the lean ring (taps loaded by benches/tapload.sp, vctl from a source), K_v from a point 15 mV above | a pump sweep, a 12 ns pre-run, a 16 ns divider deck on the pre-run's replayed taps, 7-10 lean ring runs of 4.5 ns |
| reference driver | the source's PWL edges (20 ps) through two tapload inverters (lvt, nfin=2) on their own supply; a lean deck with ref's real loads (detector, reference divide-by-2) gives the delays to ref, to the sampler's hold gate and to r2, and the detector's sign (which crossing the loop locks on) | 1.6 ns |
| ring snapshot | at the start's band and vctl (next row), a lean deck (the ring with its real tap loads: sampler, divider held in reset, buffer, spine; ref low) runs 12 ns from the taps' kick; settled when the mean period of 4-8 and 8-12 ns agree within 3e-6 and p1's swing within 1 mV (else it runs on from its end, three decks at most); every net of the ring's instance (six taps, tail, V-to-I nodes, the 24 band plates) at its last time point | 12 ns (24 ns at ss) |
| start frequency | vctl and the Rz-Cz junction moved by 5e-4 f / K_v; where the settled snapshot misses 1 + 5e-4 by more than 1e-4, vctl moves by the miss over K_v and the snapshot deck runs on from its end (once); a lean phase run (the same lean deck, the divider released at 1 ns) from the snapshot checks the frequency over 3-11 ns and corrects once more only if a correction is left | 11 ns each |
| start phase | the reference edge whose r2 edge meets div_out's first counted edge gets its hold edge on the ring's locking crossing nearest there; that crossing family, at the first reference edge after 1.5 ns, gets the hold edges 25 ps after it (the ring leads and is fast); pfd_rst falls 100 ps after ref's rising edge one cycle before the meeting edge, where the logic's ref-domain flop lets it go, so that r2 first rises at the meeting edge | - |
| start check | the whole deck to 12 ns from that start: the ring's frequency over 1.5-11.5 ns from the output's rising edges less what vctl's excursions give through K_v (e = -(K_v/f) int (vctl - v_s) dt - x t + c), the offset as the sampler's hold edge (ckb falling through vdd/2) less the ring's locking crossing of pi - ni nearest it, at the start's first reference edge after 1.5 ns; vctl and the junction move by the frequency's miss over K_v, the reference's edges and pfd_rst's release by the offset's miss | 12 ns |
| whole deck | N = 20 at tt and ss, 16 at ff; `method=trap chgtol=1e-17 reltol=4e-3`, 2 ps maximum step; 50 ns to settle, window 50-150 ns; its own start measured as in the check; the divide-by-2's reset state and the pulser's off trim nodes held while its operating point is solved (op_hold) | 150.5 ns (152 ns in the runs below) |

Gates (design review H1-H3), each a failure of the bench (a message, non-zero exit), never a progress line:

| gate | fails when |
|---|---|
| search flag | `blumodel --search N` prints search_cal_fail = 1 |
| reach | the search's band does not give N f_ref within 2e-4 by secant on the lean ring at a vctl inside the control window (vctl_lo_v..vctl_hi_v); the message names it an end band (no band reaches) where it is band 15 short or band 0 over |
| lean start | the lean phase run outside 5e-4 +- 1e-4 after its correction |
| start | the whole deck's own start: start_fast_ppm outside 500 +- 100, or start_offset_ps outside 25 +- 2.5 |
| deck | any deck stops, ends short of its end or logs an error; there is no rerun with another method |

The start figures: start_fast_ppm and start_offset_ps (the whole deck's), start_fast_err_ppm and
start_offset_err_ps (less the aims, 500 ppm and 25 ps), start_lean_fast_ppm (the lean phase run's, what
start_fast_ppm was before), start_check_fast_ppm and start_check_offset_ps (the check run's, before its
correction). They are printed before the start gate, so a failed start still shows them.

The whole deck starts from the ring snapshot as `.ic` lines (benches/loop.py, ring_ic), without `uic`:
ngspice solves the operating point with the ring's 34 nets held at the snapshot and releases them at
t = 0, so every other net (tap loads, divider, filter) starts at its DC value around the held ring. Only
nets that no source drives are held; vctl's source, the supplies and the band bits are not. The lean phase
run starts from the same lines, so the crossings it gives are the whole deck's, on one timeline. Before,
both started from a kick on the six taps and the ring took several ns to reach its swing and frequency
(tail, band plates), inside the phase run's measurement and agree's pre-step window. From the snapshot,
the lean phase run at tt (band 10, 0.376 V) read the snapshot's frequency within 4e-6 in every slice from
0.2 ns on (0.2-1.5, 1.5-3, 3-6, 6-11 ns; scratch run of ring_snapshot and phase_run, 2026-12-21).
With this start, `signoff sim signoff/blusampler.toml loop --corner ss` (2026-12-21) read tie_pp_ps 1.648,
spur_dbc -45.24 and spur_half_dbc -66.40 dBc (the last sign-off: 1.363, -44.93, -68.67), start_fast_ppm
481; ff read 7.279, -57.81, -54.43 (was 11.539, -54.36, -49.61), all within their limits (Results). At ss
the ring from the taps' kick was not settled after 12 ns (-2.9e-5 between the two windows) and the
snapshot deck ran on to 24 ns. The start (reference driver, snapshots, phase runs) took 240 s of ngspice
CPU at ss and 182 s at ff, the whole deck 1354 and 1397 s.

The figures: tie_pp_ps, spur_dbc, spur_half_dbc (meas/blumeas tie), power_mw (the loop's own supply; the
spine and the reference driver have theirs), with the state, the start (above), FLL pulses in the
window, deck_cpu_s_per_ns and runtime_s. `--pul-off` (by hand) holds pul_en low: the sub-sampling loop open.

## Power by block

The final whole deck (not the check run, the lean decks or agree's) includes copies of the three levels
that the bench writes into its run folder (benches/loop.py, metered_level): each leaf instance's supply
port on a net of its own, fed from vdd through a 0 V source used as an ammeter, and the divider's own tap
inverters and output buffer on one more (divio). blocks/ keeps the levels without them: in divider.sp
they moved the lean decks' ring snapshot out of its settle tolerance (Design failures, Power by block).
Each ammeter's current is averaged over the locked window as power_mw is; the four 2/3 cells are summed,
the reference divide-by-2 is rdiv2, lpf has no supply. power_blocks_sum_mw must meet power_mw within 1 %,
else a supply has no ammeter and the bench fails; by Kirchhoff's current law the two differ only by
rshunt's current from vdd (under 1 pA). outbuf's figure includes charging the spine's input (48 fins of
gate, 20 fF of wire); the sampler, pulser and rdiv2 take ref from the reference driver's own supply, so
theirs hold their own stages only.

From `signoff sim signoff/blusampler.toml loop --corner tt --out build/signoff-power2` (commit ac1b9ab,
2026-12-21; N = 20, band 11, pw 2; power_mw 0.882):

| block | figure | mW | share |
|---|---|---|---|
| ring | power_ring_mw | 0.6637 | 75.3 % |
| outbuf | power_outbuf_mw | 0.0918 | 10.4 % |
| bias | power_bias_mw | 0.0456 | 5.2 % |
| cp | power_cp_mw | 0.0312 | 3.5 % |
| gmcell | power_gmcell_mw | 0.0265 | 3.0 % |
| sampler | power_sampler_mw | 0.0088 | 1.0 % |
| divider's tap inverters and output buffer | power_divio_mw | 0.0044 | 0.5 % |
| div2 (divider) | power_div2_mw | 0.0040 | 0.5 % |
| div23 (four cells) | power_div23_mw | 0.0032 | 0.4 % |
| pulser | power_pulser_mw | 0.0018 | 0.2 % |
| pfd | power_pfd_mw | 0.0003 | < 0.1 % |
| div2 (reference) | power_rdiv2_mw | 0.0002 | < 0.1 % |
| dzd | power_dzd_mw | 0.0001 | < 0.1 % |
| sum | power_blocks_sum_mw | 0.8817 | |

The ammeters move the deck's other figures by its rounding alone. The same run's final deck, rerun by hand
with blocks/'s levels and without the ammeters' vectors (ngspice in a scratch folder, 2026-12-21, 1153 s;
meas/blumeas tie and avg over 50-150 ns), reads the figures of the last clean-clone sign-off to every
digit; the metered deck that the bench now measures reads tie_pp_ps 0.047 ps lower:

| deck | tie_pp_ps | tie_rms_ps | spur_dbc | spur_half_dbc | power_mw (i(vdd)) |
|---|---|---|---|---|---|
| without ammeters | 13.496 | 4.329 | -43.31 | -45.42 | 0.88171 |
| with ammeters (bench loop) | 13.450 | 4.314 | -43.34 | -45.47 | 0.88171 |

## How bench loop finds its codes

The specification (tie_pp_ps) runs the loop with the band and pulse codes that the logic chose in the model.
While the logic searches it holds the filter at vmid (hold on, pfd_rst high, pul_en off), so its search
needs only the ring's frequency at vmid in the bands it counts, the divider's timing and the reference;
the pulse code follows from the trim table (rtl/blu_trim.svh) by the band's offset from band_typ(N).
locked_state (lean_search_state) measures just that at the corner into the run folder's search_tables/
and runs `model/blumodel --tables search_tables --search N` (model/README.md) until the search ends:

| step | what | from |
|---|---|---|
| vmid, hold switch, control window | one DC sweep of the gm cell and pump with the bias block | characterise.pump_table, window.window_from |
| filter | Rz, Cz, Cp from the netlist | characterise.filter_values |
| divider timing | div_first_edges, div_first_extra_s, div_delay_s at band 7, vmid, the divider on the pre-run's replayed taps; the ring's edges at the pre-run's lock-phase estimate (the full tables take the detector's measured lock point, about 0.03 rad away at tt) | characterise.detector_prerun, divider_measure_replay, divider_from |
| ring | band 7 at vmid, then each band the model names (exit 3, `need_band = b`) at vmid, one point a band | ring_freq |
| codes | search_band, search_pw, search_cal_fail and each step's band and count | blumodel --search |

The bench prints band and pw, the steps (search_band_stepK, search_count_stepK), search_cal_fail, vmid_v,
band_vmid_ghz, the divider's figures, search_cpu_s (ngspice CPU from the pump sweep to the model's last
run) and search_model_s. A search that ends in cal_fail, or a band that does not reach N f_ref inside the
control window, fails the bench (gates above); target_reached and integration_fallback are gone.

Runs of 2026-12-21 (00:03-00:44 UTC, three corners side by side, on commit 895e3f0 with this search):
`signoff sim signoff/blusampler.toml loop --corner C` (at ss and ff with `--out
build/signoff/blusampler.sim.loop.C`), against bench loop in the clean-clone sign-off of e57c0ea, whose lean
ring picked the lowest band reaching N f_ref at the control window's middle and ran pw 3:

| corner, N | search: bands counted (counts) | band, pw | before | vmid, band at vmid | vctl_lock_v | search_cpu_s (lean ring search before) | tie_pp_ps | spur_dbc | spur_half_dbc | power_mw | runtime_s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 20 | 7, 11, 9, 10 (6, 8, 7, 8) | 10, 3 | 11, 3 | 0.4345 V, 5.270 GHz | 0.3756 (0.2996) | 113 (26) | 1.217 (1.627) | -50.22 (-49.26) | -61.77 (-61.12) | 0.948 (0.884) | 1628 |
| ss, 20 | 7, 11, 13, 14, 15 (4, 6, 7, 7, 8) | 15, 4 | 15, 3 | 0.4125 V, 5.437 GHz | 0.3001 (0.3003) | 126 (28) | 1.195 (1.363) | -45.27 (-44.93) | -67.84 (-68.67) | 0.666 (0.666) | 1576 |
| ff, 16 | 7, 3, 1, 0 (12, 9, 8, 8) | 0, 2 | 0, 3 | 0.4572 V, 4.452 GHz | 0.3340 (0.3340) | 104 (27) | 17.581 (11.539) | -50.33 (-54.36) | -45.05 (-49.61) | 1.238 (1.238) | 1680 |

The count threshold is 8 (CNT_EXP) in the logic's 15-cycle window. At tt the model's search keeps band 10,
5.4 % above N f_ref at vmid, where the old search, at the window's middle (0.305 V), took band 11; the loop
then locks in band 10 at 0.376 V (band 11 at 0.300 V before), K_v 4.81 against 5.54 GHz/V. At ss and ff the band is
the old one; the pulse code now comes from the trim table: 4 at ss (band 15, offset +5 from band_typ 10,
saturated to +3) and 2 at ff (band 0, offset -8 saturated to -4). At ff pw 2 slows the capture: the output's
timing error still climbs from -11 to +6 ps over 50-120 ns and is flat from 120 ns (tie_rms_ps 6.14), so
tie_pp_ps is the capture's tail, 17.6 ps of the 20 ps limit. The lean search cost 77-98 s of CPU more than
the old lean ring search (pre-run 23-30 s and divider deck 55-79 s; the old one's window sweep and four
4.5 ns ring runs, five at ss, took 26-28 s), about 5 % of the run.

## How bench agree's transistor part starts

As bench loop, with no offset: the ring within 2e-5 of N f_ref in the lean phase run (up to three
corrections, else the bench fails; its own whole-deck checks then fail it outside 2e-5, doc/agree.md), the hold edges on the locking crossing, the reference's edges 10 ps later from 5 ns, 155.5 ns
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
| `signoff sim signoff/blusampler.toml loop --corner ss`, 2026-12-21, the ring started from its snapshot | ss, N = 20, band 15, pw 3 | 1.648 | -45.24 | -66.40 | 0.666 | 9.00 | 1654 |
| `signoff sim signoff/blusampler.toml loop --corner ff`, the same | ff, N = 16, band 0, pw 3 | 7.279 | -57.81 | -54.43 | 1.238 | 9.28 | 1626 |
| `signoff sim signoff/blusampler.toml loop --corner tt`, 2026-12-21, the ring's snapshot and the codes from the model's search (lean_search_state) | tt, N = 20, band 10, pw 3 | 1.101 | -50.34 | -62.56 | 0.948 | 6.95 | 1406 |
| `signoff sim signoff/blusampler.toml loop --corner ss --out build/signoff/blusampler.sim.loop.ss`, 2026-12-21 01:25-01:50 UTC, commit 56b69e1 (the ring's snapshot and the codes from the model's search) | ss, N = 20, band 15, pw 4 | 1.473 | -45.34 | -66.21 | 0.666 | 7.49 | 1486 |
| `signoff sim signoff/blusampler.toml loop --corner ff --out build/signoff/blusampler.sim.loop.ff`, the same | ff, N = 16, band 0, pw 2 | 13.780 | -52.53 | -47.61 | 1.238 | 7.74 | 1453 |
| `python3 benches/loop.py --corner tt --pul-off --dir /tmp/gates-puloff`, 2026-12-21 06:23-06:42 UTC, commit 6492d28 (the start check and gates, pulser disabled) | tt, N = 20, band 10 | 50.731 | -42.48 | -33.82 | 0.949 | 5.18 | 1092 |
| `make loop LOOP_OUT=build/signoff-gates` (`signoff sim signoff/blusampler.toml loop --corner tt --out build/signoff-gates`), 2026-12-21 06:42-06:58 UTC, commit ff2b3b0 (code of 6492d28) | tt, N = 20, band 10, pw 3 | 6.003 | -46.58 | -52.57 | 0.948 | 4.02 | 867 |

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

With the start check and the gates (review H1-H3), the same run on commit 6492d28 (the table's last row)
fails the row lock_typical as it must, tie_pp_ps 50.7 against 20 ps (tie_rms_ps 14.7, no FLL pulse), and
passes the start gate: start_fast_ppm 504.9 and start_offset_ps 25.00 on the whole deck. The check run
shows what the lean start alone gave: the lean phase run read 477 ppm after its correction (within its
1e-4), but the whole deck from that start ran only 273.2 ppm fast, 2.3e-4 under the aim and outside its
tolerance, with the offset at 23.98 ps; the check's correction (vctl +0.236 mV, the reference's edges
+0.38 ps) put the long deck at 504.9 ppm and 25.00 ps. Bench loop before this change printed the lean run's
figure as start_fast_ppm. The start took 225 s of ngspice CPU (lean decks and the 12 ns check), the state
84 s, the whole deck 780 s.

With the pulser enabled (the table's row after it, through `make loop`, exit 0) the check read 265.3 ppm
and 23.98 ps, the long deck started at 505.3 ppm and 25.00 ps, and the loop met the row at 6.0 ps, where
the runs before this change, whose whole deck started about 2.3e-4 slower than aimed, read 1.1-1.6 ps at tt.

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

## The loop at ff after the gates, the search repair and vmid in the window

`signoff sim signoff/blusampler.toml loop --corner ff --out build/loop-ff` at commit 50859dd (2026-12-21,
08:34-08:50 UTC, runtime_s 946, deck 4.36 s/ns): N = 16, band 1, pw 2, start 500.1 ppm fast and 24.98 ps
off (the whole deck's own start, inside the start gate). tie_pp_ps 20.904, over the 20 ps of lock_corners;
spur_dbc -47.11, spur_half_dbc -43.25, power 1.18 mW. The same bench at commit 240db8e (no rshunt in the
deck) read 21.013 ps. The output's timing error sits at -9 to -11 ps for the first 45 ns, then
climbs to +10 ps by 140 ns (10 ns means: -10.0, -8.6, -6.8, -4.5, -1.9, +1.1, +4.3, +7.2, +9.2, +10.0 ps
from 50 ns on, meas/blumeas edges on that run's raw file): the slow large-signal pull-in of review H17.
Before the start check (review H1) the deck started about 2.7e-4 fast rather than 5e-4, and the row read
13.78 ps. The row stands pending until the frequency loop's redesign gives the shortest code enough charge.
At tt the same commit reads 13.50 ps (make wireload2x's 1x run) and at ss 3.46 ps (commit 240db8e).

## Pull-in from a large phase error (review H17)

Bench loop at ff starts, as the specification asks, 5e-4 fast and 25 ps (0.63 rad at 4 GHz) off, and its
timing error climbed from -10 to +10 ps across the window (tie_pp_ps 20.8). The model's case H17
(model/tests/cases.cpp, `make -C model pullin`) steps a locked loop's reference by 0.6 rad either way at
every N, with the code the trim picks, and reports the time until the ring's phase stays within 0.1 rad of
its final value (harness pull_in and pull_in_time, with known-answer tests in model/tests/run_tests.cpp);
the gate is 30 ns. It also runs bench loop's start, prints the charge a cycle against phase at the locked
point, and repeats the pull-ins with the detector's curves replaced by clamp(K_q theta, +-K_q theta_lin),
which keeps the small-signal gain and sets the large-signal charge alone.

### Cause

On the committed tables (case H17, commit 0a91c97, 2026-12-21), charge a cycle into vctl at the locked
vctl:

| corner, N, code | -0.6 rad | -0.4 | -0.2 | +0.2 | +0.4 | +0.6 rad | K_q (aC/rad) | Q(+0.6)/K_q, Q(-0.6)/K_q |
|---|---|---|---|---|---|---|---|---|
| ff, 16, band 1, pw 2 | +175 aC | +171 | +156 | -91 | -109 | -118 aC | 1100 | 0.107, 0.160 rad |
| tt, 20, band 11, pw 2 | +178 | +172 | +141 | -90 | -112 | -122 | 808 | 0.151, 0.220 |
| ss, 20, band 15, pw 4 | +311 | +275 | +170 | -147 | -221 | -251 | 955 | 0.263, 0.326 |

The charge stops rising about 0.1 rad from the lock point at ff (0.15 at tt): the detector's large-signal
range, Q_sat / K_q, is the gm cell's. Its pair runs in weak inversion and saturates at about +-2 n kT/q of
held input: benches/gm_range.sp (the cell alone, output current against sp - sn, pulse on) reads a range
I(+-0.3 V) / gm0 of 79 mV at ff (0 C), 90 at tt, 112 at ss (105 C). Since K_q sets the crossover f_c, the
proportional path can move the ring by at most theta_lin x f_c: 1.3 MHz at ff, against the 2 MHz of the
5e-4 start, so the phase keeps growing for about 30 ns while the integral catches up. The range is the same
at every code (0.107 rad at ff for pw 0 to 7; the table's codes are scaled from one), so no trim can buy it.
The trim does not decide it either: ff at pw 2 gives about the charge of tt at its own pw 2.

Phase from the lock point (rad; positive: the ring early) after bench loop's start, every 8 ns:

| corner | 0 | 16 | 32 | 48 | 64 | 80 | 96 | 112 | 128 | 144 ns |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, committed tables | +0.679 | +0.726 | +0.731 | +0.693 | +0.614 | +0.497 | +0.347 | +0.172 | +0.004 | -0.058 |
| tt, committed tables | +0.849 | +0.858 | +0.815 | +0.724 | +0.587 | +0.411 | +0.208 | +0.031 | -0.034 | -0.039 |
| ss, committed tables | +0.849 | +0.696 | +0.483 | +0.260 | +0.102 | +0.035 | +0.013 | +0.006 | +0.005 | +0.004 |

Over 48-144 ns the model's ff trace moves 0.75 rad (30 ps), where the bench moved 20 ps: the model is
slower, but the order of the corners and the shape (a slow drift, then a late fall) are the bench's.

With the cause removed (clamped-linear curves, K_q kept; pull-in in ns from +0.6 / -0.6 rad / bench start):

| corner, N | committed table | theta_lin 0.09 rad | 0.20 rad | 0.30 rad |
|---|---|---|---|---|
| ff, 16 | 48 / 104 / 120 | 52 / 52 / 148 | 28 / 28 / 56 | 20 / 20 / 36 |
| tt, 20 | 36 / 28 / 108 | 52 / 52 / 220 | 28 / 28 / 80 | 20 / 20 / 48 |
| ss, 20 | 28 / 24 / 68 | 56 / 56 / inf | 32 / 32 / 92 | 24 / 24 / 56 |

A clamp at 0.09 rad reproduces ff's committed figures; 0.2 rad meets 30 ns, 0.3 rad leaves margin. The
mend therefore widens the gm cell's large-signal range at the same gm, so that neither the trim nor the
bandwidth moves.

### The gm cell's boost pair

blocks/gmcell.sp keeps its main pair and adds a second pair, degenerated by a 2-gate stack to about +-0.2 V,
whose drain currents reach their own diodes only beyond 1.25 times their balanced 20 uA (a PMOS source of
25 uA takes the first part). At small inputs the boost pair's diodes are off, so gm at zero input and the
control window are the main pair's; beyond about 60 mV it adds its copies to the output, the sink side 6/4
of the source side to square the sampled waveform's asymmetry. benches/gm_range.sp and the control window
(benches/window.py's sweep and window_from, the 20 mV input of the tables), by hand on the corner's
header, 2026-12-21:

| corner | gm0 (uS) | range + / - (mV) | full scale at +-0.3 V (uA) | control window (V) | supply (uA) |
|---|---|---|---|---|---|
| tt | 69.39 -> 69.47 | 90 / 89 -> 184 / 209 | 6.3 / 6.2 -> 12.8 / 14.5 | 0.165-0.445, unchanged | 44.7 -> 85.6 |
| ss | 53.22 -> 54.43 | 113 / 111 -> 184 / 197 | 6.0 / 5.9 -> 10.0 / 10.7 | 0.175-0.385, unchanged | 43.4 -> 83.0 |
| ff | 80.83 -> 80.85 | 79 / 78 -> 193 / 227 | 6.4 / 6.3 -> 15.6 / 18.3 | 0.200-0.485, unchanged | 52.8 -> 95.6 |

The windows are the block tables' own (vctl_lo_v, vctl_hi_v) before and after. The gm cell grows from 35
to 49 devices. Its charge at zero input (benches/detector_zero.sp by hand, 2026-12-21), pw 3:

| corner | q0 (aC) before / after | % of full scale before / after | pw 4, % after |
|---|---|---|---|
| tt | - / +1.07 | -0.60 / +0.18 | +0.12 |
| ss | - / -1.72 | -0.89 / -0.30 | -0.27 |
| ff | +2.59 / +5.63 | +1.38 / +0.92 | +0.77 (+0.71 before) |

At ff the charge doubles but the full scale more than triples, so the 1 % rule now holds at every corner;
the crossings and the doubled wire load were not run again.

### The model on the new tables

`make -C model pullin` on the tables made again with the boost pair (tests/cases/tables, commit 3f3bd6e,
2026-12-21; the trim made again from them moves tt to pw 3), pull-in to 0.1 rad in ns from +0.6 / -0.6 rad:

| corner, code | N = 16 | 17 | 18 | 19 | 20 | bench loop's start | Q(+0.6)/K_q, Q(-0.6)/K_q |
|---|---|---|---|---|---|---|---|
| tt, pw 3 | 24 / 24 | 20 / 20 | 20 / 20 | 20 / 20 | 20 / 16 | 36 | 0.434, 0.433 rad |
| ss, pw 4 | 24 / 20 | 24 / 20 | 24 / 20 | 20 / 20 | 24 / 20 | 52 | 0.372, 0.407 |
| ff, pw 2 | 20 / 84 | 20 / 76 | 20 / 72 | 20 / 64 | 16 / 60 | 36 | 0.382, 0.412 |

Before the boost pair: tt 36-44 / 28-32, ss 24-28 / 20-24, ff 40-48 / 28-104 ns; bench loop's start 108, 68 and
120 ns. From +0.6 rad, bench loop's direction, every corner and N now meets 30 ns. From -0.6 rad ff
misses: the phase crosses zero by about 28 ns, overshoots to +0.12 rad and decays with the zero's time
constant. The detector is steeper on the late side near lock (1080 aC/rad from -0.1 to 0 against 810 from 0 to
+0.14 rad at ff, pw 2, on the committed table), so an overshoot onto the early side returns more slowly; the
old tables do the same (+0.123 rad), and a clamped-linear curve with the same K_q does not (24 ns). This stays a listed miss of case H17.

`model/blumodel --tables tests/cases/tables/C` on the same tables: bw_mhz 17.8-22.8 (tt), 16.4-19.4 (ss),
15.7-20.2 (ff); peaking_db at most 1.55; lock_us 0.68-0.74; relock_ns at most 141 (tt), 158 (ss), 166 (ff);
jitter_ps 2.31-2.82.

### On the tables with every code on one grid

`make -C model pullin` on the tables made again with every code on one phase grid (tests/cases/tables,
commit 8c3c179; the trim now gives pw 2 at ff, 3 at tt, 5 at ss), pull-in to 0.1 rad in ns from +0.6 / -0.6 rad:

| corner, code | N = 16 | 17 | 18 | 19 | 20 | bench loop's start |
|---|---|---|---|---|---|---|
| tt, pw 3 | 24 / 24 | 24 / 20 | 20 / 20 | 20 / 20 | 20 / 20 | 40 |
| ss, pw 5 | 20 / 20 | 24 / 20 | 20 / 16 | 20 / 16 | 20 / 20 | 44 |
| ff, pw 2 | 20 / 60 | 20 / 20 | 20 / 20 | 16 / 20 | 16 / 20 | 36 |

Only ff at N = 16 from -0.6 rad still misses, with the overshoot described above. The code cannot buy it:
with pw 3 at ff (the trim's -4 and -3 entries set by hand), blumodel puts ff's bandwidth at 22.1-28.2 MHz,
over 25 MHz at N = 19 and 20. It stays a listed miss of case H17.

Bench loop on these tables and trim (`signoff run --only spec` on commit 8c3c179, 2026-12-21, beside a
wire-load run): tie_pp_ps 3.536 / 3.520 / 2.053 at tt / ss / ff, spur_dbc -47.19 / -45.19 / -60.77,
spur_half_dbc -58.30 / -58.78 / -62.95, no FLL pulse. At ff (N = 16, pw 2) the error's 10 ns means against
its 140-150 ns mean, from 50 ns: -1.42, -0.76, -0.28, -0.02, +0.08, +0.10, +0.10, +0.08, +0.02 ps (tie.txt
of that run); it stays within 1 ps from 61 ns on, so review H17's 1 ps at the window's start is missed by
0.8 ps, as with pw 2 on commit 1e2f62b.

### Bench loop at ff with the boost pair

`signoff sim signoff/blusampler.toml loop --corner ff --out build/signoff-pullin`, commit 1e2f62b (the
boost pair as above), 2026-12-21 17:05-17:25 UTC, runtime_s 1161, deck 5.88 s/ns: N = 16, band 1, pw 2 (the
model's search and the trim, unchanged), start 503.6 ppm fast and 24.98 ps off. tie_pp_ps 2.226 (was 20.9
on commit 50859dd), tie_rms_ps 0.538, spur_dbc -59.80, spur_half_dbc -62.95, power_mw 1.220 (gmcell
0.0762 mW), no FLL pulse. The output's timing error against its 140-150 ns mean (meas/blumeas tie over
2-150 ns on that run's raw file, means of 4 ns from each time):

| t (ns) | 2 | 10 | 18 | 26 | 34 | 42 | 50 | 58 | 66 | 74 | 82 | 90-150 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| error (ps) | -15.1 | -10.3 | -6.4 | -4.3 | -3.4 | -2.6 | -1.8 | -1.2 | -0.7 | -0.4 | -0.1 | -0.02 to +0.08 |

Within the window's 10 ns means: -1.31, -0.62, -0.13, +0.18, +0.31, +0.35, +0.35, +0.33, +0.29, +0.27 ps.
The large-signal part is gone (0.1 rad, 4 ps, by about 28 ns); what is left at 50 ns, 1.8 ps, is the
linear loop's tail, and the error stays within 1 ps of its final value from 64.5 ns on. Review H17's test
asks for 1 ps when the window opens: missed by 0.8 ps.

Bench loop at tt on the tables and trim made again (`signoff sim signoff/blusampler.toml loop --corner tt
--out build/signoff-pullin-tt`, commit 9b43b82, 2026-12-21 17:56-18:19 UTC, runtime_s 1315, deck 6.69 s/ns):
N = 20, band 11, pw 3, start 502.5 ppm fast and 24.99 ps off. tie_pp_ps 3.516 (13.50 on commit 50859dd
with pw 2 and the old cell), tie_rms_ps 0.774, spur_dbc -46.98, spur_half_dbc -58.51, power_mw 0.914
(gmcell 0.0574 mW), no FLL pulse. The error against its 140-150 ns mean, as above: -11.2 ps at 2 ns, -4.5
at 34, -2.7 at 50, -1.0 at 74, -0.4 at 98 ns; within 1 ps from 87 ns. ss was not run again.
