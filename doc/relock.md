# Relock after a 1 % reference step: attempts and results

The relock row asks for lock high for good, and the output's timing error within 10 % of a VCO period of its
final value, at most 200 ns after a +1 % or -1 % reference step (specification, relock_ns), at every corner
and N = 16..20. The budget (architecture section 8) is wake <= 40 ns, FLL <= 60 ns, narrow count 32 ns,
capture and count <= 60 ns. This page records what was changed to get there, what each attempt gave and
what the blocks must deliver for the figures to hold. All figures are from the model on the synthetic
tables (tests/cases/model/synth, made by model/tests/mksynth.py); the committed block tables of the old ring
are at the end.

## Where the time went (starting point)

The model at the start (logic and model of the last commit, synthetic pump 40 uA into vctl and 120 uA into
the Rz-Cz junction) relocked in 190-311 ns. A trace of each relock split it as follows:

| phase | time | cause |
|---|---|---|
| wake | 36-67 ns | the wide window is crossed after (t_dz -+ e_lock) / (80 ps per comparison); then 2 active comparisons of 4, then 16 ns from a comparison to the state change (sample at the B edge, second flop at the A edge, count at the next B edge, state at the next A edge) |
| FLL, narrow window | 50-150 ns | a phase step of t_dz or more at the entry (the wide FLL parks the divided phase at the window's edge), the type-2 overshoot, then a residual of 0.1-0.15 % drifting through the +-20 ps window |
| narrow count | 44-48 ns | 4 readings and the 16 ns latency; two of the four readings belonged to comparisons made before or at the switch, under the wide window |
| capture and wide count | 32-48 ns | 4 readings, plus a slow capture when the narrow window's centre sits near the sampler's unstable point |

Two properties of the synthetic blocks make it worse. The narrow window's centre sits div_delay - r2_delay
= 90 ps from the sampler's lock point, 0.36-0.45 of a VCO period, so the captured zero is near the
sampler's unstable point and the wake margins differ by sign (96 ps one way, 276 ps the other). And the
dead-zone FLL, being type 2 with a dead zone, can converge onto the window's edge from outside, each
comparison firing a pulse that shrinks towards zero but still sets the sticky flag, so the narrow count
never completes until something disturbs it ("edge parking", up to 300 ns).

Figures below: relock_ns from a scratch program that runs lock_from_reset and relock_after_step of
model/harness.h as blumodel does, but steps one reference edge later (so single values differ from
blumodel's by the step's phase; the final table is blumodel's own). Rows are N = 16, 17, 18, 19, 20.

Baseline, pump as in the tables (40/120 uA):

| corner | +1 % | -1 % |
|---|---|---|
| tt | 198 198 202 198 190 | 234 230 311 210 210 |
| ss | 206 206 206 206 230 | 238 238 259 263 226 |
| ff | 238 238 265 265 265 | 275 267 234 259 242 |

## Attempt 1: the logic's timing (rtl/blu_act.sv, blu_seq.sv, blu_ctrl.sv)

- aup/adn are sampled on the falling reference edge 2 ns after each A edge and again on the next rising
  (B) edge, a two-flop synchroniser with half a cycle to settle. The pump of a comparison starts within the
  window after its leading edge, so the flag is set by then; dz_clr still rises after the B edge, so no
  event is lost.
- The reading is consumed at the next A edge, and the sequencer decides on counts that include it
  (blu_act's next-state outputs quiet_nx and loss_nx): a decision takes effect 8 ns after its comparison
  instead of 16 ns.
- The first reading after a state change belongs to the comparison made at the change, under either
  window. It never counts as activity; it counts as quiet only in a wide-window state (narrow-quiet is
  wide-quiet too). Before, two of the four readings of RELOCK_F's count could be wide-window readings,
  which weakened R5 (4 real narrow readings now: an error above 2 x 20 ps / 24 ns = 0.17 % is rejected).

Pump as in the tables (40/120 uA):

| corner | +1 % | -1 % |
|---|---|---|
| tt | 182 182 186 182 182 | 210 218 214 210 210 |
| ss | 206 206 206 206 234 | 226 226 226 226 210 |
| ff | 238 238 238 238 238 | 267 267 259 259 259 |

The wake fell by 8 ns everywhere; the narrow phase still took 110-190 ns, so the FLL's currents were
scanned next (--pump-scale, both currents scaled at every corner). At 80/480 uA (2x, 4x):

| corner | +1 % | -1 % |
|---|---|---|
| tt | 182 182 182 182 186 | 166 162 210 218 166 |
| ss | 139 139 139 139 147 | 174 174 174 174 170 |
| ff | 170 186 186 162 202 | 198 174 174 198 178 |

Missed: 202-218 ns at tt N = 18, 19 (-1 %) and ff N = 20 (+1 %). Each miss is one extra narrow pump event
from a residual drift of 0.12-0.15 % that leaves the +-20 ps window before four quiet readings (40 ns more).

## Attempt 2: three narrow readings on relock (NQ_REL = 6), rejected

Three readings reject 2 x 20 ps / 16 ns = 0.25 %, so R5's 0.3 % is still refused. At 80/480 uA the worst
fell to 190, 162, 182 ns (tt, ss, ff), but the change lets a residual of up to 0.25 % into the capture,
where the sampler can take the far zero: at 76/456 uA, tt N = 16, -1 % captured the zero 26 ps inside the
wide window, woke 39 times and never relocked; at 84/480 uA ss reached 315-380 ns. NQ_REL stays 8.

## Attempt 3: wake on one active comparison, and the FLL's currents

- Loss is now one active wide-window comparison among the last four (it was two). A wide event means the
  divided phase has moved beyond t_dz >= T_vco/2 + 50 ps, which a locked loop does not do; the lock flag
  falls 8 ns after that comparison. A missing reference edge or a real disturbance also drops lock.
- FLL currents 80 uA into vctl and 420 uA into the junction at typical, mid-window (the synthetic tables
  were made again with them: python3 model/tests/mksynth.py tests/cases/model/synth; 0.9x at ss, 1.1x at
  ff as before). The characteristic equation of architecture section 2 then has I_v Rz K_v / 4N = 57-65 per
  us and, per comparison, a proportional step I_v Rz K_v / f of 0.9-1.0 and an integral step
  (I_v + I_z) K_v T_cmp / (f Cz) of 0.6-1.0: close to dead-beat.
- rtl/blu_trim.svh was still the hand-written placeholder; it now holds model/trimgen's values for the
  synthetic tables (pw = 3 everywhere, BAND_TYP 6 7 7 8 9), to be generated again from the real tables.

`model/blumodel --tables tests/cases/model/synth/C` (2026-12-20):

| corner | N | band | pw | bw_mhz | peaking_db | lock_us | relock_ns +1 % | relock_ns -1 % |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 6 | 3 | 18.33 | 1.10 | 0.744 | 127 | 145 |
| tt | 17 | 7 | 3 | 19.95 | 1.04 | 0.736 | 131 | 149 |
| tt | 18 | 7 | 3 | 19.95 | 1.04 | 0.772 | 131 | 190 |
| tt | 19 | 8 | 3 | 21.78 | 0.98 | 0.780 | 127 | 194 |
| tt | 20 | 9 | 3 | 23.86 | 0.93 | 0.752 | 147 | 178 |
| ss | 16 | 9 | 3 | 17.55 | 0.89 | 0.712 | 150 | 170 |
| ss | 17 | 10 | 3 | 19.15 | 0.84 | 0.712 | 154 | 178 |
| ss | 18 | 10 | 3 | 19.15 | 0.84 | 0.720 | 154 | 166 |
| ss | 19 | 11 | 3 | 20.95 | 0.80 | 0.712 | 166 | 162 |
| ss | 20 | 12 | 3 | 22.99 | 0.76 | 0.704 | 143 | 174 |
| ff | 16 | 3 | 3 | 18.23 | 1.46 | 0.752 | 150 | 178 |
| ff | 17 | 4 | 3 | 19.74 | 1.39 | 0.752 | 150 | 178 |
| ff | 18 | 5 | 3 | 21.44 | 1.32 | 0.744 | 154 | 178 |
| ff | 19 | 5 | 3 | 21.44 | 1.32 | 0.768 | 178 | 182 |
| ff | 20 | 6 | 3 | 23.36 | 1.25 | 0.756 | 194 | 182 |

Every row is met at every corner and N: relock 127-194 ns, lock 0.70-0.78 us, bw 17.5-23.9 MHz, peaking
<= 1.46 dB. The stretch (100 ns) is not. R5 (forced +-0.3 % from reset, and after lock) and R9 hold
(`make -C model cases`, tb/logic.py). With seeds 2 and 3 (`--seed`) the figures stay within 127-198 ns.
In the three slowest cases (tt N = 18 and 19 at -1 %, ff N = 20 at +1 %) lock is back after 150-154 ns;
the remaining 40 ns is the sampler's capture, which starts 0.36-0.45 of a VCO period from its zero (the
window-centre offset above) and needs that long to bring the timing error within 10 % of a period.

## How robust it is

The margin is thin and depends on the pump's current. Worst relock over every corner, N and sign with both
currents scaled together (scratch sweep as above; I_v, I_z at tt, mid-window):

| I_v (uA) | I_z 360 | I_z 396 | I_z 420 | I_z 432 | I_z 456 |
|---|---|---|---|---|---|
| 72 | 206 | 230 | 242 | 210 | 222 |
| 76 | 186 | 186 | 218 | 218 | 234 |
| 80 | 574 | 404 | 190 | 194 | 186 |
| 84 | 550 | 499 | 501 | 436 | 412 |

Above 80 uA (and at 80 uA with less junction current) ss fails by edge parking: the dead-zone FLL
approaches the narrow window's edge monotonically (proportional step above 1 with an integral step near 0.6
at ss), and every shrinking pulse sets the flag. Below 76 uA the FLL is too slow for the 4-reading count.
A real dzd does not pass a pulse of a fraction of a picosecond: with a 2 ps shortest flag-setting pulse
(then blocks.csv key dz_flag_min_s, default 0; now dz_flag_min_up_s and dz_flag_min_dn_s, measured) the 400-570 ns cases at 80-84 uA fall to
182-226 ns and the nominal point gives 123-194 ns; the scan still spans 182-254 ns, with 368 ns at 72/540 uA. With the window's centre on the sampler's lock point (r2_delay_s =
div_delay_s = 120 ps), the nominal point gives 135-174 ns, the same for both signs.

## What the blocks must deliver (requirements from these runs)

| block | requirement | why |
|---|---|---|
| cp | 80 uA into vctl and 420 uA into the Rz-Cz junction at typical mid-window, held to Rz and K_v so that I_v Rz K_v / f stays within 0.92-1.01 at every corner (its spread on the synthetic tables) | the FLL's dead-beat point; 84 uA fails at ss, 76 uA misses at tt |
| cp | full current for vctl from 0.15 to 0.55 V (vctl reached 0.20-0.39 V at reference edges during relock; a pulse of 150 ps adds I_v t / Cp = 110 mV on Cp) | the pump's compliance enters the FLL through the model's pump table |
| cp | the junction output (i_up_z, i_dn_z) brought out, as architecture section 2 and S2 ask | without it the FLL is 3-4x slower |
| dzd | a passed pulse shorter than about 2 ps does not set aup/adn (measured: 0.5-1.5 ps, below) | edge parking |
| pfd, div2 | the narrow window's centre within T_vco/8 (25 ps at 5 GHz) of the sampler's lock point: r2_delay_s (with the sampler's aperture) matched to div_delay_s | the capture lands on the near zero, the wake margins are equal for both signs |
| dzd | narrow window <= 20 ps | R5 with 4 readings keeps 0.17 % |
| pfd or div2 (suggested) | a small register-set delay in the reference divide-by-2's path (a few taps of T_vco/8), set per N like the trim | would let the logic put the window's centre on the lock point whatever the blocks' delays turn out to be |

The pump bench notes that each pump pulse returns extra charge after its switches open (doc/failures.md);
the model reads I x W. If the real pump gives more charge per pulse, its effective I_v and I_z are higher
and the scan above says where that lands.

## The repaired blocks (tests/cases/tables, commit 06ee325)

`model/blumodel --tables tests/cases/tables/C` on the tables of the repaired ring, detector and pump (pump
at 81 uA into vctl and 417 uA into the junction, benches/fll_cp.sp at tt), with the trim that model/trimgen
made from them (2026-12-20). relock_ns, +1 % / -1 %, rows N = 16..20:

| corner | +1 % | -1 % |
|---|---|---|
| tt | 143 135 131 139 194 | 141 186 202 162 226 |
| ss | 337 491 297 166 166 | 424 323 331 158 162 |
| ff | 194 202 210 214 206 | 170 170 170 170 166 |

The row is missed at every corner: by 26 ns at tt, 291 ns at ss (N = 16-18, where the S2 case's decay is
70 per us, the fastest) and 14 ns at ff. Three attempts are recorded above; the third met 200 ns on the
synthetic tables only, whose K_v and pump curves differ from the measured ones. The row stays unmet, with
these figures, in signoff/pending. What the scan above says is still to be tried: the pump's currents
held to I_v Rz K_v / f across the corners (at ss the measured K_v/f is higher, which the synthetic tables
did not have), and the dead zone's minimum flag-setting pulse (dz_flag_min_s) from the dzd bench.

## Measured flag minimum and both comparison edges (tests/cases/tables, commit 8279fc0)

The model no longer takes any table key by default: the dead-zone ladder measures each side's narrow
window and the passed pulse that sets aup and adn, in 0.5 ps steps (tests/cases/tables/README.md:
1.0 / 1.0 ps at tt, 1.5 / 1.0 at ss, 1.0 / 0.5 at ff, up / dn), and relock_ns is the worse of two steps,
the first new reference period starting where the PFD's divide-by-2 rises or one reference period later,
each from a fresh lock. `model/blumodel --tables tests/cases/tables/C` at commit 8279fc0 (2026-12-21),
relock_ns, rows N = 16..20, each the worse edge (the two edges differ by 0-8 ns):

| corner | +1 % | -1 % |
|---|---|---|
| tt | 127 182 135 131 178 | 162 194 170 190 202 |
| ss | 158 150 154 150 150 | 162 162 162 166 178 |
| ff | 230 206 202 198 202 | 170 170 170 170 170 |

Before, on the previous tables (flag minimum 0 by default, the narrow window in 4 ps steps, one step
edge; commit e8f4ade, the same command):

| corner | +1 % | -1 % |
|---|---|---|
| tt | 131 131 131 131 131 | 154 210 206 182 214 |
| ss | 289 166 166 158 158 | 400 174 315 162 174 |
| ff | 202 214 222 226 214 | 178 170 170 170 166 |

The edge parking at ss is gone (worst 400 to 178 ns). The row is still missed: by 2 ns at tt (N = 20,
-1 %) and by 30 ns at ff (N = 16, +1 %; N = 17, 18 and 20 at 202-206 ns). What is left is the frequency
loop's design (the window centre's offset from the lock point, the pump's charge per pulse against I x W,
the design review of the calibrating loop, findings H10 and H11), not a table default.

Bench model under the sign-off tool, measuring its own tt tables (`signoff sim signoff/blusampler.toml model
--corner tt --out build/signoff-model`, commit 99640ea, 2026-12-21 06:37-06:43 UTC, bench runtime 350 s),
printed the same figures: relock 126.7-202.0 ns, the row missed by 2 ns.

## After the logic's search repair and vmid in the window

With the search threshold at the target's count for its 16-cycle window (review H4), vmid near the control
window's middle (H16) and the tables made again from those blocks (tests/cases/tables, commit 4483798;
`model/blumodel --tables tests/cases/tables/C` at commit 240db8e, 2026-12-21), relock_ns for N = 16..20,
each the worse of a step on either comparison edge:

| corner | +1 % | -1 % |
|---|---|---|
| tt | 127 135 143 131 135 | 178 162 145 218 178 |
| ss | 158 150 154 154 150 | 170 170 162 170 178 |
| ff | 202 202 206 198 194 | 178 174 178 182 178 |

The row is met at ss and missed at tt (218 ns, N = 19, -1 %) and ff (206 ns, N = 18, +1 %).

## Commands

    python3 model/tests/mksynth.py tests/cases/model/synth
    make -C model && model/blumodel --tables tests/cases/model/synth/tt     (ss, ff)
    model/blumodel --tables tests/cases/model/synth/ss --n 16 --n 20 --pump-scale 1.05 1   (current scan)
    make -C model test cases
    python3 tb/logic.py --tables tests/cases/model/synth

## The pump as charge per passed pulse (review H11, H12)

The model now moves the charge that the pump charge deck measured for each passed pulse, and carries the
idle pump's currents (model/README.md, the pump; tables in tests/cases/tables, added by benches/cp_charge.py
at commit 4a153c2). At ss the idle pump puts 23.4 nA into the junction (review H12). Carried, it moves the
locked phase at ss (`model/blumodel --tables build/ideal/ss --state N`, tables of the sizing below, commit
19089f2) from -0.005 rad with pumpidle.csv zeroed to 0.141 / 0.140 / 0.137 rad at N = 16 / 18 / 20, as the
transistor loop's 0.12 rad; at tt it is 0.010 rad (0.007 without), at ff under 0.001 rad. The review's
limit, 0.025 rad at ss, asks the junction leak five times smaller.

On those tables the loop misses its rows at every corner. `model/blumodel --tables tests/cases/tables/C` at
commit 04acdaf (2026-12-21), relock_ns for N = 16..20, each the worse comparison edge (inf: no relock):

| corner | +1 % | -1 % | N that never lock |
|---|---|---|---|
| tt | 2816 inf inf 1766 2836 | inf inf inf inf inf | 17, 18 |
| ss | 800 927 903 1188 919 | 190 226 246 226 230 | none (lock 0.71-1.48 us) |
| ff | 923 923 inf inf 5469 | 339 inf inf inf 949 | 18, 19 |

The pump moves no charge for a pulse under about 25 ps at its input, while the dead-zone detector's flag is
set by 2.6-3.0 ps: a lead of 14-36 ps in the narrow window sets the flag and moves nothing, and the FLL stalls
there (doc/failures.md). No scale of the pump mends it (`python3 model/tests/pumpscan.py tests/cases/tables
1,1 0.7,0.7 1.3,1.05 1.5,1.5`, commit 19089f2): some N never lock at 0.7, 1, 1.3/1.05 and 1.5 alike. With the
table's charge below its first passing width replaced by a line to zero (a variant made by hand) every N
locks, but relock takes 186-360 ns at scale 1, and its worst corner 368 ns at scale 1.3 and 392 ns at
1.6.

### Sizing for a pump without inner-node charge

The redrawn pump (review H11: switches at the outputs, or the current steered to a buffered dummy) should
move Q = I W from the flag's minimum pulse up, all of it within the pulse. Sized on that, from the committed
tables with Q = I W from each corner's pump.csv and the measured idle currents (`python3 model/tests/mkideal.py
build/ideal`, then `python3 model/tests/pumpscan.py build/ideal IV,IZ ...`, commit 19089f2, 2026-12-21), the
worst relock_ns over tt, ss, ff, N = 16..20, both signs and both comparison edges, against the scales of
today's currents into vctl (I_v) and into the junction (I_z):

| I_v scale \ I_z scale | 0.6 | 0.8 | 1.0 | 1.2 | 1.4 |
|---|---|---|---|---|---|
| 0.7 | 230 | 210 | 293 | 269 | 291 |
| 0.8 | 182 | 226 | 202 | 269 | 206 |
| 0.9 | 190 | 174 | 206 | 279 | 214 |
| 1.0 | 174 | 174 | 166 | 254 | 307 |
| 1.1 | 182 | 166 | 222 | 150 | 182 |
| 1.2 | 182 | 170 | 162 | 158 | 186 |
| 1.3 | 182 | 174 | 162 | 158 | 170 |
| 1.4 | 190 | 174 | 170 | 166 | 166 |
| 1.5 | 190 | 174 | 174 | 166 | 174 |
| 1.6 | 190 | 194 | 202 | 174 | 182 |

Today's scale (1, 1) meets 200 ns (141 / 154 / 166 ns at tt / ss / ff) but sits on a ridge: 10 % less I_v
gives 206 ns, 10 % more 222 ns. The plateau lies at I_v 1.2-1.5 times today's and I_z 0.8-1.2 times. Its
middle, 1.3 and 1.05, relocks in 162 / 162 / 150 ns, lock 0.72-0.74 us, and every corner of a +-10 % box
around it (1.17 or 1.43 with 0.945 or 1.155) stays within 141-170 ns. There the FLL decays at 75-97 per us
(fll_decay_per_us) and its proportional step per comparison, 4 decay / f_ref, is 1.2-1.5.

| figure | today (mv 3.5, mz 18) | sized (mv 4.5, mz 19) |
|---|---|---|
| I_v at tt mid-window, up / dn | 78.3 / 78.9 uA | about 101 / 101 uA |
| I_z at tt mid-window, up / dn | 403 / 406 uA | about 425 / 429 uA |
| charge of a 50 ps pulse into vctl, tt | 4.4 fC (deck, with its tail) | 5.1 fC, within the pulse |
| worst relock, model with Q = I W | 166 ns (ridge) | 162 ns (+-10 % box: 141-170 ns) |

mv = 4.5 and mz = 19 are 1.29 and 1.06 times today's unit counts, inside the box. They hold only for a pump
that moves I W per pulse without a dead band or a tail; the pump is to be redrawn and measured again with
benches/cp_charge.py, and the model's agreement test (model/tests/run_tests.cpp, one pulse against
benches/cp_step.sp) rerun on its tables.

## The charge against lead, and the junction share cut (review H11)

The pump tables now come from the dead-zone chain, charge against the lead beyond the narrow window, which
is the model's passed pulse (doc/pump.md, charge against the model's passed pulse). On the steered pump's
tables from the pump charge deck (tests/cases/tables at commit 868e856, mv = 3.5, mz = 18) every N locked and
relock took 131-331 ns at tt, 143-281 ns at ss and 147-158 ns at ff, lock 1.42 us at tt N = 19
(`model/blumodel --tables tests/cases/tables/C`); on the chain's charge (that folder with the middle level's pumpq.csv and
pumpidle.csv from `python3 benches/cp_lead.py --corner C --tables tests/cases/tables/C --levels mid`, the
level repeated 20 mV either side, in build/scan) ss and ff never relocked at some N.

Worst relock_ns over tt, ss, ff, N = 16..20, both signs and both edges on those tables, against scales of
the currents of mv = 3.5 and mz = 18 (`python3 model/tests/pumpscan.py build/scan IV,IZ ...`, commit
90b147e's model, 2026-12-21; never: some case does not relock):

| I_v scale \ I_z scale | 0.1 | 0.15 | 0.2 | 0.25 | 0.3 | 0.6 | 0.8 | 1 |
|---|---|---|---|---|---|---|---|---|
| 0.8 | 230 | 222 | 210 | 202 | 198 | 368 | never | 5160 |
| 0.9 | 234 | 214 | 198 | 190 | 242 | 646 | 348 | 5164 |
| 1 | 230 | 194 | 190 | 194 | 259 | 412 | 396 | never |
| 1.1 | 333 | 198 | 218 | 392 | 5232 | never | never | never |
| 1.2 | never | never | never | never | never | never | never | never |

The chain's charge rises 5-8 fC within the first picosecond past the window, so the FLL's step just beyond
the edge is several times its step further out; with the old junction share it limit-cycles about the
window. Only a much smaller I_z works: mz = 4 (scale 0.222, 166 / 182 / 186 ns there) was set in
blocks/cp.sp, I_v unchanged, and the pump's tables made again at the three corners (doc/pump.md, junction
share cut). `model/blumodel --tables tests/cases/tables/C` on them (commit 90b147e, 2026-12-21), with the
trim model/trimgen made from them (trim_misses = 0):

| corner | N | band | pw | bw_mhz | peaking_db | lock_us | relock_ns +1 % | relock_ns -1 % |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 8 | 2 | 15.05 | 1.26 | 0.784 | 123 | 158 |
| tt | 17 | 9 | 2 | 16.22 | 1.19 | 0.784 | 119 | 158 |
| tt | 18 | 10 | 2 | 17.24 | 1.14 | 0.768 | 139 | 174 |
| tt | 19 | 10 | 2 | 17.60 | 1.11 | 0.784 | 123 | 158 |
| tt | 20 | 11 | 2 | 18.86 | 1.06 | 0.792 | 155 | 158 |
| ss | 16 | 13 | 4 | 18.81 | 0.75 | 0.784 | 111 | 154 |
| ss | 17 | 14 | 4 | 16.73 | 0.83 | 0.840 | 143 | 174 |
| ss | 18 | 14 | 4 | 19.50 | 0.75 | 0.832 | 127 | 121 |
| ss | 19 | 15 | 4 | 19.79 | 0.74 | 0.832 | 143 | 141 |
| ss | 20 | 15 | 4 | 18.01 | 0.82 | 0.808 | 147 | 125 |
| ff | 16 | 1 | 2 | 17.49 | 1.43 | 0.768 | 147 | 166 |
| ff | 17 | 2 | 2 | 18.89 | 1.35 | 0.824 | 158 | 170 |
| ff | 18 | 3 | 2 | 20.23 | 1.28 | 0.736 | 170 | 178 |
| ff | 19 | 4 | 2 | 21.25 | 1.23 | 0.976 | 166 | 178 |
| ff | 20 | 5 | 2 | 22.22 | 1.18 | 0.712 | 162 | 166 |

Every N locks at every corner, relock 111-178 ns (22 ns of margin at worst), lock 0.71-0.98 us, bw
15.05-22.22 MHz, peaking at most 1.43 dB. The margin against the pump's current is poor. Worst relock over
the corners on the same tables with both currents scaled (`python3 model/tests/pumpscan.py
tests/cases/tables IV,IZ ...`, commit 90b147e):

| I_v scale \ I_z scale | 0.9 | 1.0 | 1.1 |
|---|---|---|---|
| 0.8 | 190 | 198 | 190 |
| 0.9 | 194 | 206 | 182 |
| 1.0 | 234 | 178 | 182 |
| 1.1 | 210 | 283 | 2800 |

Ten percent more I_v misses at ss and ff (246 and 283 ns; with 10 % more I_z too, 2800 ns at ss N = 16,
+1 %), and 0.75-0.95 of I_v with 0.9-1.1 of I_z gives 182-218 ns, with no wider plateau. The loop's FLL is not robust on this chain: the fix is the chain's charge near the
window's edge (a pulse at the pump that grows from zero with the lead), not the pump's unit counts.

## The merged blocks, and the vctl share cut to mv = 3

With every block of the frequency loop's redesign merged (rdiv2, the gated dead-zone detector on trap, the
gm cell's boost pair, the steered pump at mv = 3.5, mz = 4, the detector's curves at the loop's band and N
for every code), the tables made again at commit 8026502 and the trim made from them (pw 3 at every corner
now, 5 at ss), the model relocked in 230 ns at ff, N = 20 (-1 %): the longer code gives the detector more
gain at ff. Worst relock over N, sign and comparison edge, by `python3 model/tests/pumpscan.py
tests/cases/tables IV,IZ` on those tables (scales of today's I_v, I_z):

| I_v scale | I_z scale | tt | ss | ff |
|---|---|---|---|---|
| 0.80 | 1.0 | 178 | 190 | 202 |
| 0.82 | 1.0 | 190 | 190 | 174 |
| 0.857 | 0.9 | 178 | 190 | 198 |
| 0.857 | 1.0 | 178 | 186 | 174 |
| 0.857 | 1.1 | 186 | 190 | 174 |
| 0.90 | 1.0 | 182 | 190 | 174 |
| 0.95 | 1.0 | 182 | 174 | 186 |
| 1.00 | 1.0 | 182 | 190 | 230 |
| 1.10 | 1.0 | 158 | 428 | 238 |

mv = 3 (0.857 of 3.5, whole fins in every device) was set in blocks/cp.sp and the pump's tables made again
at the three corners (`python3 benches/pump_tables.py`, 18:53-18:59 UTC; the control window came out the
same). `model/blumodel --tables tests/cases/tables/C` on them (commit 799f30e): relock_ns 139-178 ns at tt,
119-182 at ss, 154-174 at ff; lock_us at most 0.896 / 0.864 / 0.976; bw_mhz 16.50-21.15 / 17.37-21.18 /
19.07-24.66; peaking_db at most 1.18 / 0.91 / 1.46. The margin is 18 ns at the worst point, and the scan
shows no plateau wider than about +-10 % of either current.

## On the tables with every code on one grid

The detector's tables were made again with every code on one phase grid and code 3's zero as phase 0 (doc/detector.md,
"One grid for every code"; `python3 benches/model.py --corner C --tables-only`, commit c6b6f72,
2026-12-21, 20:16-20:37 UTC, the three corners side by side), and the trim made from them (pw 2 for band
offsets -4 and -3, 3 for -2 to +1, 5 for +2 and +3). The pump's tables came out the same.
`model/blumodel --tables tests/cases/tables/C` on them (commit 8c3c179):

| corner | relock_ns, N = 16..20 (+1 % / -1 %) | worst | bw_mhz | peaking_db at most | lock_us at most |
|---|---|---|---|---|---|
| tt | 139/178, 170/178, 147/174, 162/178, 139/178 | 178 | 16.23-20.70 | 1.19 | 0.896 |
| ss | 135/162, 147/174, 119/133, 119/182, 123/125 | 182 | 18.36-21.77 | 0.85 | 0.896 |
| ff | 154/174, 154/166, 154/166, 154/166, 154/166 | 174 | 16.49-20.75 | 1.55 | 0.960 |

The margin against the pump's currents, by `python3 model/tests/pumpscan.py tests/cases/tables IV,IZ` on
the same tables (worst relock over N, sign and comparison edge, ns):

| I_v scale | I_z scale | tt | ss | ff |
|---|---|---|---|---|
| 1.0 | 1.0 | 178 | 182 | 174 |
| 0.9 | 1.0 | 186 | 182 | 202 |
| 1.1 | 1.0 | 190 | 166 | 186 |
| 1.0 | 0.9 | 178 | 174 | 198 |
| 1.0 | 1.1 | 178 | 182 | 182 |
| 0.9 | 0.9 | 186 | 182 | 182 |
| 1.1 | 1.1 | 182 | 174 | 166 |

Every corner and N meets 200 ns at the drawn currents, with 18 ns to spare at the worst point; 10 % less
I_v alone misses at ff by 2 ns.

In the clean-clone sign-off of commit 18014a4 (`.ci/run`, 2026-12-21, SIGNOFF PASS) bench model, making
its own tables, gave the same figures: relock_ns at most 177.8 / 181.8 / 173.7 ns at tt / ss / ff. The row is
met and has left signoff/pending; the 100 ns stretch is missed.

## Relock on another machine: the row missed at tt

The clean-clone sign-off of commit 2265e9b (`.ci/run`, 2026-12-22 16:38-17:12 UTC, a machine running the
whole-loop deck at 4.0-4.5 s of CPU a simulated ns) gave relock_ns at most 209.9 / 181.8 / 173.7 ns at tt /
ss / ff: the row fails at tt, N = 19, +1 %, with the step where the reference divide-by-2 falls (134.7 ns
where it rises). The code before this round's table cuts (commit 1bde5de) gives the same 209.9 ns on the
tables its bench model makes on this machine, where the clean-clone sign-off of commit 359133c, the same code
on the slower machine, had 186.1 ns: the tables differ in their last digits between machines, and relock moves
by whole reference cycles for such differences (doc/cost.md, the pump tables' third round).

A trace of that relock on the sign-off's tt tables (a scratch program around relock_after_step of
model/harness.h, printing state, lock, e and vctl at each reference edge): LOCKED drops to RELOCK_F 36 ns
after the step; the wide window's pulses take vctl from 0.3254 to 0.3367 V by 55 ns; then the narrow window
fires four more times (67, 91, 122 and 146 ns), each pulse leaving a residual drift of -3.1, -1.4, -0.8 and
+0.66 ps a reference period, until eight narrow-quiet cycles pass at 182 ns; RELOCK_S's eight wide-quiet
cycles end at 214 ns. Each narrow pulse fires with its lead between the window's edge and one comparison's
drift past it, where the pump's charge rises steeply (review P1), so the number of pulses RELOCK_F needs is
a matter of where the leads fall. The same tables with both pump currents scaled (`blumodel --pump-scale`,
worst relock over N, sign and edge, ns):

| scale | 0.980 | 0.984 | 0.988 | 0.992 | 0.996 | 1.000 | 1.004 | 1.008 | 1.012 | 1.016 | 1.020 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 198 | 178 | 178 | 182 | 178 | 210 | 178 | 178 | 194 | 186 | 190 |
| ss | 190 | 190 | 178 | 182 | 178 | 182 | 178 | 174 | 186 | 186 | 174 |
| ff | 174 | 178 | 190 | 198 | 174 | 174 | 174 | 174 | 174 | 174 | 182 |

and at 0.90 / 0.95 / 1.05 / 1.10 / 1.15 / 1.20: tt 186 / 190 / 182 / 182 / 182 / 174, ss 186 / 182 / 190 /
178 / 166 / 182, ff 174 / 210 / 166 / 218 / 170 / 218. Within 2 % of the drawn currents the worst relock
spans 178-210 ns at tt: the row's pass at 178-186 ns in the earlier sign-offs was the luck of the tables'
last digits, not a margin. The row stands on signoff/pending with these figures; the narrow-window
frequency loop's pulse count is what must change (review J1 and J6, relock within 160 ns).

## At 105 C with typical and fast devices

Row relock_hot (signoff/blusampler.toml) holds relock at 105 C with tt and ff devices at both supply
ends, on the tables bench model_ends makes there (bench model without the noise decks).
`signoff sim signoff/blusampler.toml model_ends --corner C --at temp=105 --at vdd=V` (2026-12-23, the
divider's 2/3 cells with the swallow's bf pull-down, doc/failures.md), worst over N = 16..20, both signs
and both comparison edges:

| point | relock_ns, at most | where |
|---|---|---|
| tt, 0.665 V | 205.9 | N = 20, +1 %, step on r2's rise |
| tt, 0.735 V | 165.7 | |
| ff, 0.665 V | 157.6 | |
| ff, 0.735 V | 178.2 | |

At tt 0.665 V the miss is one table's digits: with both pump currents scaled by 0.98, 0.99, 1.01 and 1.02
on that run's tables the worst relock reads 165.7, 165.7, 166.3 and 165.7 ns, and tests/cases/tables at
that point gives 165.7 ns. It is the narrow-window count of the section below, one more pulse and its
quiet readings, after the three recorded attempts there; the row stays on signoff/pending. Before the
narrow count's edge event the model on tests/cases/tables read 217.8 ns at ff 105 C 0.735 V and 202.0 ns
at tt 105 C 0.665 V.

## The narrow count's edge event (rtl/blu_act.sv, blu_seq.sv)

On the 14 points of tests/cases/tables (commit 171d49e) the row was missed at two corner points: 217.8 ns at
ff_v0735_t105 (N = 20, +1 %, step where the reference divide-by-2 falls) and 202.0 ns at tt_v0665_t105
(N = 17, +1 %). Traces (a scratch program around lock_from_reset and the step of relock_after_step,
printing state, the lead, the passed pulse and the ring's frequency error at each reference edge) show the
same shape everywhere: the wake takes 32-40 ns, the large-signal FLL 4-6 comparisons, and then the
residual, 0.02-0.08 %, drifts through a window of only 23-36 ps (both narrow sides and their flag minima)
and fires one to four more narrow pulses near its edges, each with a flag set from a lead just past the
edge, where the pump's charge rises steeply (the dn side even sets adn 0.5 ps before it moves any charge).
Every such pulse restarted the count from none, so lock came 72 ns after the last one.

**The rule.** In RELOCK_F a narrow event that ends a run of at most three, begun from a quiet reading,
counts as the first reading of the next quiet span instead of restarting it: RELOCK_S follows the third
quiet reading after it, 8 ns sooner. The event's phase lay just past the window's edge and its pulse turns
it back inward, so with the phase inside the window after the pulse, the three quiet readings bound the
residual to the window over 24 ns as four readings did (R5: 2 x 20 ps / 24 ns = 0.17 % at the design's
window). A ring that does not answer the pump runs on outward, its run exceeds three and the count restarts
from none: the forced residual of R5 is rejected as before (tb/logic.py, model cases). The bound needs the
pulse not to throw the phase past the window's far edge; were it thrown there, three readings would bound
only 2 x 20 ps / 16 ns. In the traces a narrow pulse after a quiet reading moves the phase 7-15 ps against
a 23-36 ps window, and the frequency error at RELOCK_F's exit is at most 0.112 % after the change (every
corner point, N, sign and edge at scales 1, 0.98 and 1.02), as it was before at scale 1. ACQ_F keeps its count as it was: with the
rule there too, R1's divider-delay sweep on the synthetic ff tables (N = 16) locked 160 ps from the centre,
23.7 ps beyond its limit.

**Attempts.** They differ in the longest run of events that still counts: the logic of the commit that
adds this section (attempt 3), and the same logic with edge_rd's run limit set to one and two (attempts 1
and 2). Worst relock_ns over N,
sign and step edge, `model/blumodel --tables tests/cases/tables/P` (scale 1) and `python3
model/tests/pumpscan.py --points all tests/cases/tables IV,IZ ...` over 25 scales: 0.98 to 1.02 in steps of
0.0025 for both currents, and (I_v, I_z) = (0.98, 1.02), (1.02, 0.98), (0.98, 1), (1.02, 1), (1, 0.98),
(1, 1.02), (0.99, 1.01), (1.01, 0.99); 2026-12-23:

| point | before, scale 1 | attempt 1 (run of one) | attempt 2 (up to two) | attempt 3 (up to three, kept) |
|---|---|---|---|---|
| tt | 181.8 | 165.7 | 165.7 | 165.7 |
| tt_v0665_t0 | 189.9 | 169.7 | 169.7 | 169.7 |
| tt_v0735_t0 | 189.9 | 173.7 | 173.7 | 173.7 |
| tt_v0665_t105 | 202.0 | 165.7 | 165.7 | 165.7 |
| tt_v0735_t105 | 181.8 | 165.7 | 165.7 | 165.7 |
| ss | 177.8 | 169.7 | 169.7 | 169.7 |
| ss_v0665_t0 | 158.4 | 150.5 | 150.5 | 150.5 |
| ss_v0735_t0 | 169.7 | 157.6 | 157.6 | 157.6 |
| ss_v0735_t105 | 177.8 | 153.5 | 153.5 | 153.5 |
| ff | 173.7 | 165.7 | 165.7 | 165.7 |
| ff_v0665_t0 | 165.7 | 157.6 | 157.6 | 157.6 |
| ff_v0665_t105 | 165.7 | 157.6 | 157.6 | 157.6 |
| ff_v0735_t105 | 217.8 | 209.9 | 178.2 | 178.2 |
| worst, scales 0.98-1.02 in 0.01 steps | 262.6 | 209.9 | 181.8 | 181.8 |
| worst, all 25 scales | 297.0 | 289.1 | 206.1 | 206.1 |
| values over 185 / over 200 ns, of 3240 | 218 / 37 | 18 / 9 | 9 / 1 | 7 / 1 |

Attempt 1 missed at ff_v0735_t105: there the crossing's first event sets adn with a lead in the dn side's
band without charge, so a second event follows at once and the count restarted. Attempt 2 took such pairs;
attempt 3 also takes a run of three (ff_v0665_t0 at 0.985: 190.1 to 182.2 ns).

Attempt 3 by point, worst relock_ns (same runs):

| point | scale 1, before / after | 0.98-1.02 in 0.01 steps, before / after | all 25 scales, before / after | lock_us |
|---|---|---|---|---|
| tt | 181.8 / 165.7 | 202.0 / 165.7 | 209.9 / 194.1 | 0.944 |
| tt_v0665_t0 | 189.9 / 169.7 | 198.0 / 181.8 | 217.8 / 181.8 | 0.776 |
| tt_v0735_t0 | 189.9 / 173.7 | 189.9 / 173.7 | 213.9 / 194.1 | 0.776 |
| tt_v0665_t105 | 202.0 / 165.7 | 210.1 / 165.7 | 258.6 / 173.7 | 0.912 |
| tt_v0735_t105 | 181.8 / 165.7 | 202.0 / 173.7 | 238.4 / 181.8 | 0.824 |
| ss | 177.8 / 169.7 | 189.9 / 181.8 | 198.0 / 181.8 | 0.856 |
| ss_v0665_t0 | 158.4 / 150.5 | 190.1 / 157.6 | 190.1 / 174.3 | 0.928 |
| ss_v0735_t0 | 169.7 / 157.6 | 189.9 / 174.3 | 189.9 / 174.3 | 0.888 |
| ss_v0735_t105 | 177.8 / 153.5 | 185.9 / 173.7 | 198.0 / 173.7 | 0.872 |
| ff | 173.7 / 165.7 | 193.9 / 173.7 | 202.0 / 177.8 | 0.888 |
| ff_v0665_t0 | 165.7 / 157.6 | 178.2 / 170.3 | 190.1 / 182.2 | 0.832 |
| ff_v0665_t105 | 165.7 / 157.6 | 166.3 / 158.4 | 297.0 / 178.2 | 1.000 |
| ff_v0735_t105 | 217.8 / 178.2 | 262.6 / 178.2 | 262.6 / 206.1 | 0.832 |

lock_us, bw_mhz, peaking_db, jitter, band and pw are unchanged to the printed digit at all 14 points
(blumodel's output before and after, compared line by line); ff_v0700_t25_rctyp's relock fell from 202.0
to 193.9 ns. The row is met at every corner point, N, sign and edge with 21.8 ns to spare at scale 1 and
18.2 ns over 0.98-1.02 in 0.01 steps; it is not robust at every scale between them: ff_v0735_t105 reads
206.1 ns at 1.0075 (N = 16, -1 %: a crossing to the far edge after two quiet readings, a residual of about
a third of the window a comparison, which the count rightly waits out), and tt and tt_v0735_t0 194.1 ns at
1.0025 and 0.995 (the FLL creeps onto the dn edge, where flags set with little or no charge). Those last
misses are the pump's and the dead zone's shape at the edge, not the count's. At tt, scale (1.02, 0.98),
blumodel stops before and after alike: the cold lock parks on the dn edge in ACQ_F and steps to band 7,
which the tables lack. On the synthetic tables (`make -C model cases`) the S2 case's relock at ff, N = 20,
+1 % moved from 182.2 to 190.1 ns; every other figure of the cases is the same or lower.
