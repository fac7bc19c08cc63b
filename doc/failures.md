# Design failures

Each failure met while building blusampler: what failed, its cause, its fix. Newest last.

## Closing the loop on behavioural blocks (behav/)

- **Behavioural divider divided by 240 instead of 40.** Cause: XSPICE flip-flops and bridges keep their
  default 1 ns output delays (toolnotes) unless every delay is set; a toggle flip-flop at 5 GHz then
  toggled only every 1.2 ns. Fix: behav/digital.inc sets rise_delay and fall_delay on the bridge and the
  flip-flop models.
- **Behavioural ring's operating point was singular, then 4e24 V.** Cause: the phase integrator was a
  current into a capacitor with no DC path; a 1e15 Ohm leak gave a DC phase of 4e24. Fix: an XSPICE `int`
  integrator with out_ic = 0.
- **The phase loop took about 90 ns to capture from an unlucky starting phase.** Cause: the sampler reads
  the isolation inverters' steep edges, so outside a narrow linear range the detector gives a constant
  push (a few ps of phase a reference cycle), and a start half a VCO period away slides slowly. Fix for the
  bench (the loop bench starts from near lock, as the specification's tie_pp_ps does): the ring starts from
  the same initial state in a lean phase run and in the whole deck, and the reference's rising edges are
  placed on the ring's locking crossing. The capture time itself is a design topic for the model (lock and
  relock budgets, in the model).
- **The FLL pumped the ring off lock as soon as the PFD left reset.** Cause: a tri-state PFD pairs edges by
  whichever comes first after reset; the reference divide-by-2 shared div_rst, so its first edge could not
  be placed on the divider's, and the PFD read a 1.7 ns offset as a 6.3 ns lead of the other sign. Fix: the
  reference divide-by-2 is held by pfd_rst (blocks/blusampler.sp), and the loop bench releases pfd_rst so
  that the first reference edge after it meets the divider's edge, from the divider's measured first-edge
  time.
- **The behavioural gm cell saturated at 20 uA and the loop could not pull in 0.25 %.** Cause: the
  detector's average current at full scale (I x pulse x f_ref) must exceed the current that moves vctl by
  the frequency error through Rz; 20 uA x 45 ps x 250 MHz gave only 0.23 uA. Fix: full scale 150 uA, and the
  gm sized for the crossover (80 uS with the behavioural ring's 1 GHz/V).

## Transistor blocks

- **Ring: the corners move the frequency by 0.63x (ss, 105 C) and 1.5x (ff, 0 C).** Cause: the kit's
  process corners together with the +-15 % on every capacitor; an unstarved ring shows the same ratios,
  and an ideal fixed starving current still left 0.78x / 1.25x, since at ss the ring runs out of drive.
  Fix: not made with the first loop (the corner repair came later, below); covering 3.9-5.1 GHz at every
  corner needs more band bits or a coarse range, and a starving current from the bias block (a new ring
  port). The vco bench measures how far each corner gets; the rows stand in signoff/pending.
- **Ring: K_v is an S-curve, +-12.5 % over the central 80 % of the window at best (aim +-10 %, R2).**
  Cause: the tail's subthreshold turn-on at the bottom and the virtual ground's floor at the top leave a
  straight part only about 0.2 V wide. Fix so far: an slvt tail with light degeneration; open.
- **vco bench: the K_v spread read 1.1 % where a finer grid showed 12.5 %.** Cause: with five control
  points the central 80 % holds two slopes, and the S-curve's halves cancel. Fix: seven window points.
- **Output buffer duty 47.2 %.** Cause: the ring's 0.15-0.7 V swing skews the first inverters. Fix: the
  first driver skewed (PMOS 4 fins, NMOS 8): 50.3 % at 5 GHz at typical.
- **Pulser: uneven code steps (+-3 ps).** Causes: the end edge's speed depended on which tap fed the
  selection tree; the two delay rails switched at slightly different speeds; the chain's last tap was
  unloaded. Fixes: a buffer inverter on every tap and a restoring inverter after the tree; 4-fin first
  pass gates on rail a; an end-load stage.
- **Detector runs stopped at 1.07 ns yet exited 0.** Cause: "timestep too small" at 2 ps maximum step
  let a wrong charge through. Fix: 1 ps maximum step and a check that every run reaches its end.
- **gm cell: 126 uS at the real input level.** Cause: sp/sn hold at 0.25 V, not 0.35 V, which put the
  tail in triode. Fix: an slvt input pair of 8 fins (174 uS at typical).
- **gm cell: charge at zero input -2.1 % (limit 1 %).** Cause: the dummy node sat at 0.337 V, below vctl.
  Fix: the dummy's PMOS at 4 fins, putting it at 0.364 V. At ff and pw = 3 it is still +1.23 %: open.
- **gm cell window 0.24 V.** Fix: four-high stacks of 12 fins on every mirror (0.15-0.52 V at typical).
  At ss the PMOS output's headroom still limits it to 0.26 V (aim 0.30 V): open.
- **bias: vmid slow under the filter load (61 ns at typical).** Fix: a 96-fin follower (29 ns).
- **Divider: wrong ratio (32 for 40).** Cause: the divide-by-3 read the modulus signal in a precharged
  stage at the same edge where it falls, one stage later: a race. Fix: a small latch on the modulus
  signal that holds during the clock's high phase (+4 transistors a cell).
- **Divider cell outputs oscillating.** Cause: held outputs fell to 0.45-0.5 V by charge sharing. Fix: the
  clock device next to the output in every output stage and in the swallow latch.
- **Dead-zone narrow window 62 ps (limit 25 ps).** Cause: a switched MOS capacitor's off capacitance is
  large. Fix: in narrow mode the delayed input is bypassed inside the gate (17 ps at typical).
- **Divider deck would not start.** Cause: the dynamic nodes have no DC path at the operating point. Fix
  in the block decks: `uic` with rst high from t = 0. In the loop decks the operating point is found by
  gmin or source stepping; the benches accept that and check that every transient reaches its end.
- **Pump: up current 13 % off mid-window at vctl = 0.5 V at ss.** Cause: the PMOS source's headroom at
  0.665 V. Open then (the corner repair, below).

## Loop and benches

- **The detector gain was about 3x below the first filter's assumption.** Cause: the filter was sized for
  K_d = 2.5 uA/rad; the detector bench measured 0.77 uA/rad at pw = 3 (full scale only +-18 uA over a
  40 ps pulse). Fix: Rz 5.6 to 12.5 kOhm, Cz 13 to 5.5 pF, Cp 260 to 110 fF (crossover ~14 MHz).
- **Mixed decks (behavioural XSPICE logic beside transistor logic) stopped with "timestep too small".**
  Cause: XSPICE bridges and discontinuous behavioural sources beside fast transistor nodes; even Gear
  stopped at 65 ns. Fix: the swap (benches/swaps.py) takes the whole frequency-loop path (div2, div23,
  pfd, dzd, cp) in one step, then one block a step; the behavioural ring's taps got 200 Ohm and 2 fF so
  that transistor loads see a node with an output resistance.
- **The whole deck stopped with "timestep too small" (trouble named at the bias's enb node).** Seen at ff
  at 0.66 ns (where the first pulse steers the gm cell's output), at a 4 ps step at typical, and in the
  start-up deck with en on its own source. Cause: the default charge tolerance (chgtol 1e-14 C) is far
  above the charge of a 7 nm node, so the local-error control misjudges the stiff minimum-size nodes; the
  node named (enb, at about 1 uV) is only where the relative error looks largest. Tried: xmu 0.45, 2 fF
  more on enb, trtol 1, vntol 1e-5, abstol 1e-10 (all stopped at the same time); Gear ran but its edges
  drifted 8 ps from the 1 ps trapezoidal run over 20 ns. Fix: the trapezoidal method with chgtol 1e-17 C
  (1e-16 C still stopped at ff at 20.7 ns), a 2 ps maximum step (doc/stepcheck.md); where a run still
  stops, the bench reran it with Gear and printed integration_fallback = 1 (removed since: a deck that
stops fails its bench, see "Bench gates" below). The start-up deck ties en and
  hold to the supply, as the bias bench does. The 4 ps step still stops and stays recorded as such.
- **Loop bench at ss: the lean phase run was rejected although it ran to its end.** Cause: the bench read
  "gmin stepping failed" as an error, where ngspice then completed the operating point by source stepping.
  Fix: only an aborted analysis, a failed source stepping or a transient that stops short fail a run.
- **The loop bench runs about 23 min at typical (budget 20 min), a third of it in the 172-transistor
  pulser.** A lean pulser of 69 transistors (one chain of unit inverters with a parity stage and a
  two-level selection tree) met the widths at tt but missed code 0 by far at ss and ff and made the 3-to-4
  step 1.25x at tt. Cause: two light inverters standing in for one loaded chain stage do not track it over
  corners. Fix: not found then; the 172-transistor pulser stayed, and the run time over budget was
  recorded (see the lean pulser below).
- **Swap step 2 (the transistor ring with the behavioural detector, filter and buffer) did not lock
  within the window: tie_pp_ps 37.0 (doc/swaps.md); step 3 gave 6.3 ps.** Both ran on the Gear fallback.
  Suspected cause, not investigated: the behavioural sampler takes vdd - v(p) as its isolation stage,
  while the transistor ring swings from about 0.15 V to vdd, so the behavioural detector's zero and gain
  differ from the transistor detector's, and the loop settles slowly from the bench's near-lock start.
  Fix: none needed for the product (from step 4, with the transistor sampler, every step locks; the whole
  transistor loop gives 2.43 ps); the miss stays in the record.

## Loop model (model/)

- **Relock over 200 ns in the model with the FLL at 40 uA into vctl and 120 uA into the junction
  (I_v Rz K_v / 4N about 29 per us).** On the synthetic tables (tests/cases/model/synth) relock_ns read
  190-380 ns at typical and 214-275 ns at ss and ff. Cause: the wake (40-61 ns), the narrow-quiet count
  from the last pump event (about 44 ns) and the wide capture and count (about 32 ns) leave the FLL 60-80 ns,
  and at 40 uA it took 60-250 ns, ringing in the narrow window. Fix so far: 80 uA with 240-480 uA into the
  junction brings the FLL's part to 30-40 ns and relock to 147-202 ns at typical, not at every corner; open
  (model/README.md; the sizing scan in the model's notes).
- **Relock limit cycle at ss, N = 16, -1 %: lock, loss and relock every 160 ns for good.** Cause: the
  synthetic wide window (T_vco/2 + 60 ps at 4.5 GHz, 171 ps) was below T_vco/2 + 50 ps at the slowest lock
  point, 3.96 GHz (N = 16 after a -1 % step), so the sampler could capture a zero outside the window (R1).
  Fix: the window sized at 3.96 GHz (186 ps); the dead-zone block must meet R1 at that point at every corner.
- **A sampled detector whose sign is reversed still locks.** A table with its charge negated (the gm cell's
  inputs swapped) locks on the opposite crossing with the same bandwidth, so such a slip moves no model
  row. Fix: the planted gm-cell fault inverts the output steering instead (tests/faults/gmcell-polarity.patch).

## Logic (rtl/, tb/)

- **The first search step after reset counted band 7 as 5 where a later count of the same band read 7
  (G5's symptom).** Cause: the end of BIAS entered SEARCH with BIAS's cycle counter still at 16, so the
  first step's window opened at once and its start count was never taken. Fix: the end of BIAS starts the
  search exactly as a restart does (counter, bounds and band set); the bench's G5 case counts band 7 from
  reset, after a restart and after a second reset and requires equal counts.
- **The bench's first N write after reset was ignored.** Cause: the ref domain leaves reset on the second
  reference edge after rst_n rises (its synchroniser), and the write came on the first. Fix: the bench
  writes from the third edge on; the register table in doc/logic.md says so.
- **The model's library, built with make -j2, linked with an empty libverilated.a.** Cause: model/Makefile
  names libVblu_ctrl.a and libverilated.a as two targets of one recipe, which make runs twice at once under
  -j. Fix: tb/Makefile builds that library with -j1; a grouped target (&:) in model/Makefile would mend it.
- **The reset test's Verilator build missed the reset values at the first instant.** Cause: two-state
  simulation starts the ref domain's synchronised reset at 0, so the flops it resets see no edge until the
  first clock. Fix: that build checks from the first reference edge; Icarus, whose count is
  reset_failures, checks from the first instant after reset is asserted.
- **The sequencer could search forever without cal_fail when band 0 was fast enough by count but could not
  be pulled down to the target (a ring held 3 % fast).** Cause: the neighbour rule had no band below 0 to
  try and the time-out restarted the same search. Fix: one-sided pumping that persists at band 0 (down) or
  band 15 (up) is a calibration failure; bench case "cal_fail, band 0 pumping down".

## Block tables (benches/characterise.py, bench model)

- **Detector gain on the transistor ring a third of the sine-driven bench's.** The whole detector (ring at
  band 9, 4.5 GHz, sampler, pulser, gm cell, real filter) gives K_d/f_ref = 1.0 fC/rad at pw = 3 at tt
  (0.25 uA/rad; ss 1.6 fC/rad, ff 1.0 fC/rad), where benches/detector_tb_pw3.sp, driven by an ideal sine,
  gives 3.1 fC/rad and the filter was sized from it. Cause: on the ring's own waveform sp, sn hold at
  0.165 V at the lock point (0.25 V with the sine), where the gm cell gives 2.3 fC/V at pw = 3 (about
  67 uS over its 34 ps pulse). Fix: none in the benches; the model's bandwidth from these tables is 4-7 MHz
  at tt (`model/blumodel --tables tests/cases/tables/tt`, 2026-12-20).
- **The reworked ring (current working copy) holds sp, sn at 0.048 V at the lock point: no detector gain.**
  The code-scale cycles of bench model give the same 0.038-0.040 fC at +40 and -40 mV for every code
  (`signoff sim signoff/blusampler.toml model --corner tt`, 2026-12-20), so the bench stops with "the
  reference code's charge does not rise with sp - sn". Cause: the ring's crossing sits high, the isolation
  inverters' outputs low, and the gm cell's input pair is off. Fix: open (sampler or gm cell input level).
- **Model bench, ring table: running rings recorded as stopped at ss.** Holds of 0.9 ns measured over
  0.65 ns saw fewer than two edges at 2.3 GHz. Fix: bands run from the fastest down, each hold sized to 2.8
  periods of the slowest point of the band above, and a band with a point short of three edges runs again.
  The reworked ring also runs at up to 11 GHz for its first 1.6 ns, which the first hold's reading took in:
  the first hold now has 2 ns more before its measured part.
- **Model bench, code scale not monotonic (1.11, 1.06, 1.15, 1, 2.23 ... for pw = 0..4).** Cause: the
  current read in each short cycle's quiet parts, taken for leakage and extrapolated over 3.2 ns, was
  settling current and swamped the charge of a 15 mV input. Fix: the gm cell's DC leakage with its pulse off
  (pA, from the DC sweep) and +-40 mV inputs: 0.46, 0.62, 0.83, 1, 1.18, 1.35, 1.54, 1.72 at tt.
- **With the committed tt tables the search kept bands 2-3 % slow at vmid, which the ring could not pull
  up: lock took a neighbour step (over 2 us) and one boundary case did not lock in 4 us.** Cause: counted in
  16 cycles against the generated CNT_EXP, the threshold sits 1-4 % below N x f_ref, while that ring tunes
  about 9 % below vmid and under 1 % above it in the control window. Fix: a 15-cycle window by default
  (TIMING), which puts the threshold 3-5.5 % above N x f_ref with the same CNT_EXP and step length. Still
  open at N = 16, where a band up to 8.6 % fast at vmid is at the end of its reach (two listed misses).
- **The 15-cycle window put the search's threshold 3-5.5 % above N x f_ref (design review H4): a band 15
  running 1.00-1.02x the target counted slow, a fifth step flagged cal_fail and lock never rose.** Cause:
  CNT_EXP is the count for 16 cycles. Fix: the window is fixed at 16 cycles, the last step goes to TRIM and
  cal_fail comes only from an end band's persisting pump; bench cases "end band". With the committed
  tables this brings back the entry above: the kept bands sit up to 3.7 % below the target at vmid and lock
  with vctl above the control window, and trimgen misses the bandwidth at tt N = 19 (25.7 MHz) and ff
  N = 19, 20 (11.2, 11.8 MHz). Open: vmid inside the window (review H16); with vmid at the window's middle
  in a scratch copy of the tables trimgen has no miss.
- **A stopped reference dropped lock 6-6.5 divider periods after its last edge (review H6), and vctl fell
  to the rail meanwhile.** Cause: four still periods counted behind a two-flop synchroniser and a compare
  flop. Fix: the Gray count sampled on div_clk's falling edge and compared half a period later, two still
  samples trip it: 2.5-3.5 periods; vctl still falls to 0.02-0.10 V before the PFD is held.
- **After a reference loss the divider restarted at once and the PFD about ten reference cycles later
  (review H8): the bench read 161-168 ring cycles of divided phase at the PFD's release.** Cause: ALIGN
  pulsed div_rst on entry and then waited for the watchdog's handshake. Fix: the divider runs through the
  handshake (it clocks the watchdog), then ALIGN holds it one cycle and releases it with the PFD: 0 cycles.
- **The R5 false-lock cases passed with the lock counts at 1 (review H5).** Cause: the frozen ring failed
  the search first, and after lock its phase never crossed the lock point. Fix: band forced, persistence
  and time-out at 255, and starts on both sides of the lock point (PFD_DLY 0 and 1; a 500 ps reference step
  after lock); tests/faults/logic-lock-counts-one.patch then fails 12 of the 18 R5 cases.

## Ring at the corners (blocks/ring.sp, benches/vco.py)

- **A wide band bank on the resistive tail gave K_v spreads of 30-40 %.** With a span of 1.3x a band, the
  tail from vctl entered triode as vt fell and the curve folded over at the window's top. Cause: a tail of
  resistive devices (a bypass with its gate at vdd beside an slvt device from vctl) cannot be straight over
  0.3 V once it carries most of the current. Fix: a current-source tail (Nst) copying a complementary
  V-to-I converter (an NMOS from vctl drawing and a PMOS from vctl feeding one diode), with the ring's own
  devices far stronger than the tail: 6-15 % over windows 0.21-0.31 V wide, but 10-21 % over the
  reworked gm cell's and pump's 0.36-0.46 V, which reach down to 0.08 V where the V-to-I is off: open.
- **With the current-source tail the bands ran 6-8 % faster hot, and S3 failed by 4.3 % of f (band 11).**
  Cause: the V-to-I's thresholds fall when hot, and its fixed draw (a resistor at the diode's node) rises
  with the diode's voltage. Fix: part of the fixed draw and the floor from devices with their gates at a
  rail (Nb, Npf), whose currents fall with mobility: a band's middle moves -1.4 to +2.6 % from 0 to 105 C.
- **vco bench: band 4 read 7.39 GHz at the window's bottom (2.4x) at tt 105 C.** Cause: the identical p and
  n rails start in phase from the operating point and lock in antiphase only as numerical noise grows,
  which took up to 1.5 ns, past the start hold. Fix: each transient starts from p1 high and n1 low, and a
  measured level whose periods differ by more than 2 % fails the run.
- **vco bench: 170 s a run with fixed 1.1 ns holds, and band 0 at ss 105 C (1.5 GHz) showed fewer than
  three crossings.** Fix: band 0's holds 1.6 ns; every later band's holds sized from the band below (bands
  rise in frequency): 98-159 s a run.
- **vco bench at ss: periods drifted 2-3 % after the step from above the window to 0.095 V.** Cause: the
  tail's diode node, at low current with 200 fF on it, settled over about 1 ns. Fix: 50 fF, and the sweep
  points below the window measured before the window, those above it after, so every step stays short.
- **The reworked ring's taps swing 0.26-0.69 V at tt (0.25-0.66 V ss, 0.29-0.73 V ff), where the first
  ring's swung 0.15-0.70 V.** Cause: a saturated current-source tail needs vt at about 0.25 V; weaker
  stage devices (rvt, 24 fins) with 20 % more tail current bring it to 0.17-0.19 V, but the tail then
  leaves saturation: 8-10 % slower and a 14 % K_v spread in band 15 (tt 0 C). Fix: none in the ring; the blocks that read the taps (the sampler's isolation
  inverters, the divider's and buffer's input inverters) see the higher crossing: open.

## Loop and agree benches, run cost (benches/loop.py, benches/agree.py)

- **Loop bench, first run of the off-lock start: the FLL's first comparison lifted vctl by 52 mV and the
  loop did not lock (tie_pp_ps 783 at tt).** Cause: the reference's phase was set on the first ring
  crossing after 1.5 ns, regardless of the divider, so the reference divide-by-2's first edge came 1.05 ns
  before div_out's and the pump fired a long pulse. Fix: the reference's edges sit on the ring crossing
  nearest to where r2 meets div_out (as the first bench did), and the 25 ps offset is set on that crossing
  family at the first reference edge; r2 then leads div_out by 50 ps, inside the dead zone, and the run
  locks (tie_pp_ps 0.68).
- **The ring's frequency drifts for tens of ns after start: -2.9e-4 over 40 ns (first ring, band 12, tt)
  and -8.5e-4 (reworked ring, band 11, tt), still moving at 40 ns.** Cause: a band capacitor whose bit is
  high keeps its far plate floating behind the off PMOS switch, and that plate's mean level settles slowly
  (0.67 to 0.60 V over 40 ns). Effect: the loop and agree benches can set the start frequency only for the
  lean phase run's window (3-11 ns); the drift then works against the bench's 5e-4 start and, in agree,
  acts as a frequency ramp during the comparison. Fix: not in the benches; the ring's off plates need a
  defined level (open, ring).
- **The deck at 15.5 s of CPU per simulated ns on its first 6 ns (first deck, 172-transistor pulser).**
  Causes: 16 % of its time points were rejected (676 of 4158) and each took about four Newton iterations;
  Gear was slower (23 s/ns at 2 and at 4 ps: its own error control held the step at 1.25 ps), a 3 ps
  maximum step stopped with "timestep too small" at 8.1 ns, and vntol 1e-5, abstol 1e-10 or trtol 14 saved
  0-22 %. Fix: reltol 4e-3 (18 rejected points, 10.5 s/ns, the output edges within 0.35 ps of the reltol
  1e-3 run over 2-6 ns, against 2.3 ps between the 1 and 2 ps steps); the spine's four 12-fin inputs
  drawn as one 48-fin inverter; the lean pulser. The whole deck then ran 6.65 s/ns over 152 ns at tt
  (aim 6), and the loop bench 1100 s (aim 960 s): open.

## Pulser at 60 transistors or fewer (blocks/pulser.sp)

- **The 69-transistor lean pulser missed code 0 at ss and ff; the recorded cause does not explain it.**
  Two 1-fin inverters standing in for a loaded unit stage track it within 4-6 % of their delay (hand runs
  of 2026-12-20: the unit stage x1.30 and x0.82 of typical at ss and ff, the light pair x1.35 and x0.78),
  a few tenths of a ps, and code 0 does not even pass the parity stage. That netlist was not kept; lean
  candidates built in its place reproduced the miss and show three causes. Code 0 is the small
  difference of two long paths, the start path against the fixed part of the selection path (pass gates,
  restoring inverters that also drive the next selection stage, the tree's loads); built of different
  parts, the two move apart over the corners (a 54-transistor candidate with a start path of four
  inverters: code 0 = 1.29, 0.34 and 1.96 mean steps at tt, ss and ff). The output NAND and inverter,
  whose edge into 2 fF (15 ps, 10-90 %) is as long as a code-0 pulse, narrow it further (the same
  candidate with that 4-fin output stage: no code-0 pulse at tt and ss). A start edge taken from a node
  whose load the code switches moves with the code (2.6 ps between codes 0 and 1 in another candidate),
  which unbalances the steps where that bit changes, such as 3 to 4. Fix: every width comes from one
  device, the isolation-stage inverter charging a bank of 2 + pw gate-load units switched onto its
  output; start and end edges leave the same gate; an 8-fin output stage (8 ps edges).
- **The first bank pulser cut K_d at pw = 3 from 0.765 to 0.145 uA/rad at tt.** Cause: its pulse
  started 19 ps after the hold edge instead of 53 ps, while the gm cell's output is still settling from
  tracking the 5 GHz input (0.58 with a 41 ps start, 0.90 with 56 ps, the widths unchanged). Fix: a
  start-delay chain before the front gate: 53 ps at tt, 68 at ss, 44 at ff, as the former pulser. K_d
  stays steep in the start delay, about 2.5 % a ps near 50 ps at tt.
- **A bank of capacitors (C x cscale) spread K_d over the corners: 0.78, 0.85 and 0.42 uA/rad at tt, ss
  and ff, against 0.77, 0.70 and 0.54 with the former pulser.** Cause: the widths then follow cscale as
  well as the devices (x1.57 and x0.68 of typical at ss and ff, against x1.33 and x0.84 with gate loads),
  and the sampled slope does not follow Ch x cscale as that design assumed. Fix: gate-load units.
- **Gate-load units as MOS capacitors with the gate on the bank node upset the operating point.** At tt,
  code 4, dynamic and true gmin stepping failed (source stepping then completed) and `make blocks`
  rejected the deck; ngspice named the devices' internal nodes ("singular matrix: check node
  n.xp.nc0p#t"). Fix: each unit is the channel of an n and a p device held on (gates at the rails): every
  code and corner converges; the "singular matrix" warnings of drain-and-source-on-one-node devices stay.
- **Ring: an off band capacitor's far plate floated, and the frequency drifted -1.1e-3 over 40 ns (band
  11, tt), still moving.** Cause: behind its off PMOS switch the plate has no DC path, so its mean level
  (set at the operating point, then pumped by the swing) settles over tens of ns. Fix: a resistor from
  each far plate to vdd, sized to 1 ns with its capacitor (250 kOhm for 4 fF to 31 kOhm for 32 fF): -8e-5
  by 15 ns and settled (bands 11 and 15, lean 40 ns decks at tt), the frequency 0.7 % lower.
- **Loop bench with the pulser disabled (pul_en low, the sub-sampling loop open) still met the lock row:
  tie_pp_ps 9.78 at tt, against 0.68 with the loop closed.** Cause: the ring's slow drift after start
  (above) took about 6e-4 off its frequency between the lean phase run's window, where the bench sets it
  5e-4 fast, and the locked window, so the open loop drifted 9.3 ps instead of about 50 ps. Fix: open; the
  ring's off plates held at a defined level would make the 3-11 ns measurement hold for the window (the
  bench could instead aim at a drift measured in a 150 ns lean ring run, about 3 more CPU minutes).
- **Model bench, ring table at 4 ps read 0.04-0.13 % slow against the 2 ps whole-loop decks** (400 ppm at
  band 0, 790 ppm at band 9, 1260 ppm at band 15, tt), enough to start the agree bench's locked deck several
  MHz off. Cause: the trapezoidal method's phase error grows as (f h)^2. Fix: the detector's band runs again
  at 2 ps, and each level's ratio, taken as c f^2, brings every band to 2 ps (14-90 ppm left at bands 0, 15).

## Detector gain and frequency-loop pump (gmcell, cp, lpf)

- **gm cell with a constant bleed into each diode (half the pair's current): zero-input charge +28 % of
  full scale.** The bleed halved the outputs' common-mode current and widened the window to 0.37 V at ss,
  but each diode cuts off while the pair starves during tracking, and the one-mirror P side recovers
  before the two-mirror N side. Fix: none kept (bleed dropped).
- **gm cell with cross-coupled diode loads (12 of 36 fins on the other side): K_d fell 22x, not 3x.**
  Window 0.36, 0.44, 0.45 V (ss, tt, ff) and zero-input charge within 1 %, but K_d = 0.035 uA/rad at tt,
  pw = 3 (benches/detector_tb_pw3.sp): the cross device pulls the cut-off side's diode to vdd while
  tracking, and it recovers only after the pulse. Fix: the first cell's diodes with the output copies cut
  to fo/12 (fo = 4): K_d 0.798 to 0.336 uA/rad at tt, pw = 3 (2.4x; gm at DC 3.0x). Open: the window
  stays 0.28, 0.21, 0.285 V (tt, ss, ff; benches/window.py), as before; 8-high output stacks gave 0.385,
  0.275, 0.425 V but +8 to +11 % zero-input charge, not retuned.
- **detector_zero: the default charge tolerance let ~2 aC of integration error through.** At ff, pw = 3
  the same cell read 3.5 aC (chgtol 1e-14 C), 1.3 aC (1e-17) and 1.0 aC (1e-18). Fix: chgtol=1e-18.
- **Pump: a 50 ps pulse delivered a tenth of its charge.** Cause: the weak-inversion source stacks'
  gates coupled ~0.12 V into pg when the rail switches closed. Fix: 1 pF (x cscale) on pg and on ng.
- **Pump: up and dn 14-17 % apart at the window's edges.** Cause: sinks at ib's own inversion level leave
  10 % of their current by 0.12 V. Fix: a PMOS copy of the unit into a deep-weak-inversion NMOS diode
  (ng) and 4-high stacks: up/dn within 4.5, 3.0, 6.3 % over the window (tt, ss, ff).
- **Pump: each pulse returns extra charge after the switches open.** The switched stacks' inner nodes
  discharge into the output: vctl settles 4.0 mV higher for a 50 ps pulse at tt where I W alone gives
  ~1.6 mV (benches/gmcp_kick.sp). Open: the model should read the charge per pulse, not I x W.

## Relock after a 1 % step (rtl/blu_act.sv, the FLL's currents; doc/relock.md)

- **Relock 190-311 ns on the synthetic tables (row 200 ns).** Cause: a dead-zone reading took 16 ns from
  its comparison to a state change, two wide events were needed to wake, and the 40/120 uA FLL took 50-150
  ns in the narrow window. Fix: aup/adn sampled on the falling edge 2 ns after the comparison, decisions on
  the counts that include the reading consumed (8 ns), one wide event wakes, FLL 80 uA into vctl and 420 uA
  into the junction: 127-194 ns at every corner and N.
- **RELOCK_F's narrow count read two wide-window comparisons as narrow-quiet.** Cause: the readings in
  flight at the state change were counted. Fix: the first reading after a change never counts as activity
  and counts as quiet only in a wide-window state; R5 keeps 4 real narrow readings (0.17 %).
- **Three narrow readings on relock (NQ_REL = 6) captured the far zero.** A 0.25 % residual let the sampler
  take the zero 26 ps inside the wide window at tt N = 16, -1 %; it woke 39 times and never relocked.
  Fix: none kept (NQ_REL stays 8).
- **Dead-zone FLL parks on the narrow window's edge (ss, I_v at 84 uA or more).** The type-2 FLL approaches
  the edge from outside, each comparison's pulse shrinks towards zero and still sets the flag, so the narrow
  count waits 300-500 ns. Open: a dzd that sets no flag for a passed pulse under about 2 ps (model key
  dz_flag_min_s) removes it; the pump's current must stay within about -5/+5 % of 80 uA meanwhile.
- **Agree's transistor part at tt: after a 10 ps reference step the output's timing error reached only
  6.4 ps at 100 ns and fell back to 4.7 ps at 146 ns, and moved 4.4 ps before the step.** Cause, in part:
  the ring's frequency still settles in the first tens of ns after start (above), so the deck cannot start
  within 2e-5 of N f_ref at 0-5 ns and a frequency ramp runs under the whole comparison. Fix: open, with the
  ring's off plates; compare with the model once the corner's tables exist.

## Detector on the reworked ring (sampler, gmcell, tap-loading inverter)

- **sp, sn held at 0.05 V at the lock point: no detector gain on the reworked ring.** Cause: the 2/2 lvt
  tap inverter switches at 0.34 V (DC), while the ring's taps swing 0.26-0.69 V and cross near 0.47 V, so
  both isolation inverters sit low at the crossing and the gm cell's pair is off (its gm is flat only for
  an input common mode of 0.3-0.4 V). Fix: the tap-loading inverter on all six taps (sampler, divider,
  buffer, benches/tapload.sp) is pmos_slvt nfin=3 over nmos_rvt nfin=1 (0.44 V at DC, the same four fins
  of gate): sp, sn hold at 0.31-0.34 V at the lock point at tt, ss and ff. pmos_slvt/nmos_rvt 2/2 held
  them at 0.17 V, a footer under the 2/2 lvt inverter at 0.15-0.24 V.
- **With that inverter and Ch = 2 fF, K_d on the ring was 0.41 uA/rad at pw = 3 (tt), 1.5x the aim.**
  Cause: the ring's edges give the held sp - sn about 0.8 V/rad at tt, where the 0..vdd sine that set the
  gm cell's cut gave less. Fix: Ch 3.5 fF (x cscale): 0.26 uA/rad at tt, 0.20 at ss, 0.41 at ff (bench
  model's whole-detector run, two points nearest the lock point). fo = 3 gave 0.30 at tt but doubled the
  zero-input charge (-1.05 % at tt).
- **detector_zero read the gm cell's zero-input charge with sp, sn held at 0.53 V, not at the lock point's
  0.31 V; there the cell gave -2.2 % (tt), -2.6 % (ss), -0.7 % (ff) at pw = 3.** Cause: the bench's
  0..vdd sine held at its crossing; the dummy level dm (lvt 9/4, 0.361-0.383 V over ss..ff) had been
  tuned at the wrong hold level. Fix: the bench drives the ring's swing and finds the phase that holds sp, sn
  at 0.31 V; dm is rvt 13/4 (0.374-0.390 V): -0.60 % (tt), -0.89 % (ss), +1.38 % (ff) at pw = 3, -0.58,
  -0.85, +0.71 % at pw = 4. Still open at ff, pw = 3: the charge is zero for dm at 0.380-0.384 V at every
  corner (about vctl + 32 mV), and a self-biased inverter moves 16 mV from ss to ff; a dm that follows
  vctl, or steering the mirrors instead of the output node, would remove it.
- **The buffer's duty rose from 49.9 % to 53.4 % at tt (53.3 % ss, 52.6 % ff; 4.5 GHz, spine load, no
  mismatch) with the new input inverters.** Cause: its first driver's skew (PMOS 4, NMOS 8) corrected the
  48 % high time of the old inputs, which the new inputs no longer have. Fix: open (the driver is not part
  of the input stage); by hand, driver and dummy at 6/6 gave 50.8 % (tt), at 7/5 50.8 % (tt) and 49.2 %
  (ss).

## Planted faults

- **The planned fault "gm cell's output polarity reversed" fails no row.** The sampler is differential and
  the ring's crossing repeats every half period, so a reversed detector locks on the other crossing: the
  model on a negated detector table gave the same bandwidth and peaking (21.8 MHz, 0.98 dB), and the table
  measured on transistors anchors its phase to the lock point it finds. Inverting the output steering
  instead (current into vctl outside the pulse) stops the model bench before any figure: its control window
  collapses to one point (bench model by hand at tt on a patched copy, 2026-12-20), which a sign-off fault
  check counts as a crash, not a catch. Fix: the gm-cell fault is the slip that review G4 warns of, the
  output copies left at the first cell's 1:1 ratio (tests/faults/gmcell-gain-uncut.patch).

## Block tables, run cost (benches/characterise.py; doc/cost.md)

- **The tables' wide dead zone reads one ladder step short of a comparison from rest: 205 ps, where a lone
  comparison first passes at 220 ps (tt).** Cause: the ladder's comparisons come 0.8 ns apart and the
  window's RC (58 kOhm into about 7 fF of gate) has not recovered from the last long up pulse: 205 ps
  passes after a 175 or 190 ps lead and fails after 2 ns of rest (by hand, tt, 2026-12-20). Fix: open. The
  ladder still runs in order with 0.8 ns slots, so the tables keep their value; the loop compares once
  every 8 ns and meets the window from rest, between 205 and 220 ps.
- **Ring table decks at an 8 ps maximum step stopped with "timestep too small" at 0.2-0.35 ns: band 15 at
  ff (about 13 points a cycle), and at 10 ps band 15 at tt.** Cause: trapezoidal integration does not
  converge through the ring's start at so few points a cycle. Fix: each band's step keeps 20 points a
  cycle at the top of the band above, at most 8 ps; band 15 runs at 4 ps.
- **At 7-8 ps the ring's frequency from the rising crossings of p1 - n1 scattered by up to +-300 ppm
  against 2 ps runs (ff, bands 5 and 6), against +-70 ppm at 4 ps.** Cause: a crossing's error depends on
  where it falls on the step grid, and a hold has three to five of them. Fix: the period is fitted to the
  rising and falling crossings of all three tap pairs: -63..+91 ppm.
- **With the new ring table, the detector's code-scale deck failed its operating point at tt ("source
  stepping failed"), for a 0.3 mV change of its input common mode and 0.05 mV of vctl.** Cause: the
  pulser's dynamic nodes have no DC path, and the operating point had only just converged before. Fix:
  `rshunt=1e12` in the mixed decks' options (1 TOhm from every node, under 1 pA).
- **The model's lock and relock figures cannot be reproduced from a re-measured ring table: scaling every
  ring frequency of tests/cases/tables/ss by 1 +- 5e-6 moves relock_ns (-1 %, N = 16) from 424 ns to 400
  or 465 ns and (+1 %, N = 17) from 491 ns to 436 or 531 ns, and +-50 ppm at ff flips the band chosen for
  N = 17 (bw_mhz 20.2 to 19.2 MHz)** (model/blumodel by hand, 2026-12-20). The table's own error against
  2 ps runs is up to 250 ppm at tt and 890 ppm at ff. Cause: not found. Fix: open.

## Loop at ss (benches/loop.py start, blocks/cp.sp)

- **At ss the PFD's up fired 340 ps before the first comparison's r2 edge, and the loop lost the start.**
  Cause: bench loop released pfd_rst in ref's low phase, where the reference divide-by-2's output floats;
  the PFD's recharge through a PMOS gated by r2 kicked r2 to 0.16 V, and at 105 C the PFD's dynamic up node
  leaked away through the NMOS gated by it. A 200 ps up pulse lifted vctl by 94 mV. Fix: start_plan
  releases pfd_rst just after a rising reference edge, as the logic's ref-domain flop does (r2 is then
  driven low). The divide-by-2 and PFD keep the hazard for a release in ref's low phase.
- **At ss the sub-sampling loop could not hold lock: the idle pump leaked 0.36 uA into the filter.**
  Cause: the pump's lvt switches at 105 C (the source and sink stacks stay biased on, so each idle output
  sees one off switch across most of the supply); 299 nA went into the Rz-Cz junction, which the block
  deck benches/fll_cp.sp does not read, and the detector holds about a tenth of that. Fix: sram switches
  and replicas in blocks/cp.sp, 28 nA at ss, pump currents 3-6 % lower; bench loop at ss then 1.36 ps.

## Bench agree (benches/agree.py, the detector's table, model/; doc/agree.md)

- **Bench agree read 55.1 % at tt and 36.2 % at ff (limit 20 %).** Causes, found on the kept decks: the
  ring side held (e from vctl through K_v within 4 %, 0.13 ps rms), but detector.csv had no point between
  0.15 and 0.6 rad, where a 10 ps step lands, and at tt it was measured at vctl 0.276 V while N = 20 locks
  at 0.376 V, where the charge at 0.2-0.3 rad is 25-30 % larger; the deck was not started locked (tt: the
  ring 2.5e-4 slow, since the lean phase run holds ref low and its sampler only tracks; ff: 0.05 rad off,
  kicked by a reference edge at 0.03 ns before the ring runs); and the comparison read the deck 1.33 ns
  into each of its cycles at tt. Fix: points at +-0.22, 0.3, 0.4, 1.1 rad; a second curve on the same band
  (detector2.csv) that the model interpolates in vctl; two 13 ns check runs of the whole deck that take
  out the start's frequency and phase; the comparison pairs reference cycles. tt 7.3 %, ff 9.9 %.
- **The detector table's new point at -1.1 rad read 2e-18 C between neighbours of 1.5e-16 C.** Cause: the
  placement wrapped the lock phase plus -1.1 rad into the period, so that edge came one ring period late,
  the next 0.97 ns after it, and the 1.2 ns charge window took in the next pulse. Fix: no wrap, one ring
  period spare between cycles.
- **Detector decks and the whole agree deck stopped at the operating point ("source stepping failed") for
  sub-mV changes of a source.** Cause: nodes without a DC path, the divide-by-2's dynamic nodes and the
  internal nodes of MOS capacitors. Fix: the detector decks hold the divide-by-2's reset state while the
  operating point is solved; agree's whole deck adds rshunt 1e12 Ohm. Bench loop's reference-driver deck
  failed the same way at tt; it now holds the divide-by-2's reset state too.

## Block tables, run cost, second round (benches/characterise.py; doc/cost.md)

- **At ss the second detector curve's whole-detector deck (det2_whole) failed its operating point ("source
  stepping failed", then "timestep too small" at p1) for its vctl anywhere in 0.350-0.351 V; it converged
  at 0.352 V, or with 1 GOhm shunts, which leak too much for a charge deck.** Cause: the pulser's
  delay-trim nodes k0-k2 float when their code bit is off (code 3 leaves k2 on two off pass gates), and the
  1 TOhm rshunt barely defines them. Fix: the whole-detector and code-scale decks hold the pulser's state
  with ref low (every stage, k0-k2 at x's 0 V) while the operating point is solved (PUL_IC, as R2_IC for the
  divide-by-2); the deck then solves its operating point in 0.6 s at ss.

## Bench agree at ss

- **At ss bench agree read 22.7 % (limit 20 %): after the step the deck's timing error fell from 10.1 ps at
  50 ns to 8.0 ps at 150 ns while the model held 10.3 ps.** Cause, in part: the idle pump's 24 nA into the
  Rz-Cz junction, which the model does not carry, holds the locked junction 0.34 mV above vctl; the deck
  starts it at vctl and it settles over Rz Cz (about 90 ns). Fix tried: the junction started at
  vctl + I_z Rz with I_z from the check runs; the drift fell but the start check then left 0.044 rad and
  15 ppm, and the figure rose to 33.6 %, so it was not kept (doc/agree.md). Open.

## The model's band search alone (model/ --search; bench loop's codes)

- **`blumodel --search` on tables holding only what the search reads never ended.** Cause: before the first
  reference edge (2 ns) the Verilated blu_ctrl's outputs read 0, not their reset values (its flops start at
  0 and take the asynchronous reset only on a falling edge of a reset that starts at 0), so the loop ran
  with the PFD and the divider released, scheduled the reference divide-by-2's edge r2_delay_s later, which
  those tables leave unset, and waited for an event at no time. The full mode reads band 0 at vctl 0 in the
  same 2 ns. Fix: in the search mode both reset synchronisers are clocked out of 0 and then reset before
  time starts, so the logic holds band 7, the PFD and the divider from t = 0, as the circuit does; the full
  mode is unchanged, and at ff, N = 17 its search counts band 0 one short of the search alone (7 against 8,
  on the threshold; model/README.md).

## Ring snapshot start (benches/loop.py ring_snapshot; doc/agree.md, doc/loop.md)

- **With the ring started from a snapshot of its settled state, bench agree at ss read 28.8 % (limit 20 %),
  against 22.7 % with the kick start, while tt and ff improved to 2.5 and 8.0 %.** Cause: the kick start's
  4.9 ps ramp before the step had put the 1-5 ns reference mean under e_tr's level at the step, which
  raised e_tr after the step and hid part of the junction's settling; with the pre-step window flat
  (0.64 ps), the idle pump's 23-24 nA into the Rz-Cz junction, which the model does not carry, shows as a
  2.4 ps drift over the last 100 ns. Fix tried: the junction started at vctl + I_z Rz with I_z from the
  check runs (a scratch wrapper): the drift went and the start check converged (3.3 ppm, 0.0027 rad), but
  the deck then steps from the 0.12 rad offset that removes the leak and rises more slowly than the model:
  31.1 %, not kept. Open: the model and its tables need the idle pump's junction current.
- **From the taps' kick the ring was not settled after 12 ns at ss and tt (the mean period of 4-8 and
  8-12 ns differed by 1.5-3.7e-5).** Cause: the start-up's slow part (tail and band plates) outlasts the
  first deck. Fix: the snapshot deck runs on from its own end until the period agrees within 3e-6 and the
  swing within 1 mV (it did after 24 ns; three decks at most, then the bench fails).

## Sign-off run cost (signoff/blusampler.toml)

- **Bench loop passed its 30-minute time-out at tt in the clean-clone sign-off of commit afb86ab
  (2026-12-21): its deck stood at 146 of 150 ns.** Cause: the lean run of the model's search (136 s of
  CPU at tt, five bands) and the ring's snapshots (about 220 s) came on top of a deck of about 1420 s on a
  loaded machine; ss and ff ended at 1772 and 1773 s, just inside. Fix: the bench's time-out raised to
  40 minutes; the run cost stays over its budget (signoff/pending, run-cost-deck).

## Jitter: the ring's ISF (benches/ring_isf.sp, benches/ringnoise.py)

- **The first ISF run read the 2 qk kicks 83 % off twice the qk kicks, and the phase read 1.5 and 2.5
  periods after a kick differed by 59 % of the largest step (tt).** Cause: the ring is starved, so the
  charge a kick leaves must leave through the tail and every kick delays it (Gamma's mean is about -0.36);
  24 kicks of one sign moved the kicked ring by up to a radian against the unkicked one, the kicks landed
  off the phases read from the unkicked run, and the crossings paired by number slipped past the next kick.
  Fix: each kick's phase read from the kicked run's own crossings and only its crossings between two kicks
  used (4.0 % and 0.4 % at tt), then the kicks alternate in sign so that the ring stays near the unkicked
  one (ss read 10.5 % against the 10 % tolerance with one sign).
- **The first noise tables at ss and ff held one tap load's white density at 30 and 700 A/sqrt(Hz) (the
  ring's largest is about 2e-11): ss read +149 dBc/Hz at 1 MHz and 5e11 ps.** Cause: ring_noise.sp held
  the taps but left the tap loads' outputs to the operating point; with its tap near the load's switching
  point that output found a solution far from the transient's, where the load's gate noise is absurd (a
  bias point 1e-6 of a period away read 2e-16 A/sqrt(Hz)). Fix: the loads' outputs are held at the
  transient's values too, and a density above 1 nA/sqrt(Hz) runs its bias point again once, then fails
  the step.
## Dead-zone flag and relock in the model (model/, benches/characterise.py)

- **The model took the shortest passed pulse that sets aup/adn as 0 when blocks.csv lacked
  dz_flag_min_s, and no bench measured it: any pump pulse, however short, set the sticky flag, and at ss
  the dead-zone FLL parked on the narrow window's edge (relock 400 ns at N = 16, -1 %).** Cause: defaults
  in the table reader (dz_flag_min_s 0, t_inv_s 8 ps, hold_ohm 1 kOhm) and an optional detector2.csv.
  Fix: every key the model reads is required and none has a default; the dead-zone ladder measures each
  side's narrow window and the lead beyond it that sets each flag, in 0.5 ps steps (0.5-1.5 ps at tt, ss
  and ff), and the model uses each side's value. Model tests: a table without each key fails.
- **The narrow window, read in 4 ps steps, stood up to 3.5 ps above its edge (12 ps at tt against
  10.5 ps), and the dn side's window was not measured.** Cause: the coarse ladder and the up side only.
  Fix: the fine ladder gives both sides' edges (dn 0.5-1 ps narrower); the model reads dz_narrow_dn_s.
- **The first fine ladder, spanning the up side's coarse brackets, failed at ss and ff: the dn side's
  window (12.0 ps at ss) lay below them.** Cause: a bracket assumed common to both sides. Fix: a third
  chain runs the coarse narrow ladder on the dn side, and each side's fine ladder spans its own brackets.
- **relock_ns stepped the reference at one point of the FLL's comparison cycle (every second reference
  edge).** Fix: the step lands on an edge where the PFD's reference divide-by-2 rises and, from a fresh
  lock, one reference period later; relock_ns is the worse of the two.
## vmid in the control window (blocks/bias.sp; design review H16)

- **After the search's threshold became the target's count (review H4), trimgen missed the bandwidth: tt
  N = 19 at 25.7 MHz, ff N = 19, 20 at 11.2 and 11.8 MHz.** Cause: vmid sat at the control window's top
  (tt 0.4345 V in 0.165-0.445 V, ff 0.4572 V in 0.200-0.485 V) or above it (ss 0.4125 V in
  0.175-0.385 V); the kept bands run up to 4 % below the target there and lock with vctl above vmid, where
  K_v is small. Fix: vmid at 0.44 vdd, buffered by a PMOS-input amplifier (an NMOS pair at 0.3 V leaves
  its tail no headroom): vmid 0.3034 V (tt), 0.2868 V (ss), 0.3186 V (ff), 0.42-0.53 of the window at
  every corner, 0 and 105 C; the Rz-Cz junction settles in 19 ns (tt) and 35 ns (ss), where it took 29
  and 53 ns. With only vmid_v changed in copies of the tables, trimgen has no miss (15.3-22.9 MHz,
  peaking <= 1.41 dB).
- **Power-down drew 30 uA.** Cause: with ng low the start-up's pull-up Psu stays on against Npd3. Fix: a
  PMOS switch on enb in series with Psu (1.5 nA).
- **The startup deck stopped with "Too few parameters for subcircuit lpf", and then with its ring
  measure out of the run.** Cause: the filter gained its z port; at vmid 0.30 V band 0 runs at 2.5 GHz,
  so 300 rises do not fit in 120 ns. Fix: z wired; the ring measured over 50 periods from 60 ns.
## Bench gates (design review, H1-H3)

- **Bench loop went on from a start that missed its aim, with a progress line; agree's 2e-5 start was
  unchecked (H1).** Cause: the start was aimed and checked on the lean phase deck only, and start_fast_ppm
  was that deck's; the whole deck, whose sampler also holds, runs about 2e-4 slower than the lean deck at
  tt (agree's first check). Fix: a lean run outside its tolerance after its corrections fails the bench;
  bench loop runs the whole deck to 12 ns, measures the start as that deck runs it and corrects it once,
  then measures the long deck's own start (start_fast_ppm, start_offset_ps) and fails outside 5e-4 +- 1e-4
  or 25 +- 2.5 ps; agree fails when its last check is outside 2e-5.
- **A deck that stopped with "timestep too small" was run again with Gear and its figures signed (H2).**
  Cause: the fallback of the first transistor loop (above), kept in loop and agree. Fix: removed; a deck
  that stops, ends short or logs an error fails its bench.
- **Bench loop could run on, and meet its rows, from a search that set the calibration-failure flag or a
  band that does not reach N f_ref (H3).** Cause: choose_band returned the nearest frequency with
  reached = False and the bench printed target_reached 0. Fix: search_cal_fail = 1 as blumodel prints it
  fails the bench, and so does the search's band when the bench's own secant on the lean ring does not
  reach N f_ref within 2e-4 at a vctl inside the control window.
- **Bench loop's new start check at tt with the pulser disabled (2026-12-21) stopped at the operating
  point: gmin and source stepping failed, "Transient op failed, timestep too small".** Cause: nodes with
  no DC path in the whole deck: the reference divide-by-2's dynamic nodes (held in reset, ref high at
  t = 0) and the pulser's delay-trim node of the code bit that is off (k2 at pw 3); the operating point
  then fails for some vctl, a fraction of a mV apart (here 0.3747 V after the lean run's correction), and
  the long deck from the same start would have stopped alike. Tried: `rshunt=1e12` (agree's), then 1e11:
  each let one deck through and failed the next, 0.24 mV away. Fix: the whole deck holds those nodes at
  their reset and off states while the operating point is solved (benches/loop.py, op_hold; characterise's
  R2_IC and PUL_IC did this for the block decks); the failed deck then solved its operating point by
  dynamic gmin stepping, with or without rshunt.
## Output buffer over mismatch (bench buffer)

- **Output buffer: duty sigma 2.8 % over 64 mismatch seeds at tt, bounds 40.9-57.7 % (limit 47-53 %).**
  Cause: each input inverter's 1-fin NMOS pulled down a node loaded by a cross-coupled pair of the same
  strength and the 12-fin first driver; the fight made an edge take about 47 ps through 1- and 2-fin
  devices, whose 15 mV offsets then moved it by picoseconds. Fix: the input inverters drive only a 2-fin
  second stage; a half-strength cross-coupled pair there aligns the p and n sides; a taper of fan-out 2.5
  to 3 drives the spine. Sigma from the buffer's offsets alone fell to 0.44 % at tt (32 seeds); a single-
  ended taper without the pair gave 0.61 %, a 3-fin second stage 0.60 %.
- **Bench buffer: the seeds' rings ran 4.24-4.82 GHz at a fixed vctl.** Cause: the offsets of the ring's
  V-to-I converter and tail mirror move its starving current by several %. Fix: each seed's ring is
  retuned to 4.5 GHz by a vctl step from the secant's slope, as the loop would; one step left seed 13 at
  ss 1.1 % off, so a seed whose duty segment lands over 0.4 % off takes a secant step on its own points.

## Margins: double wire load and crossings (make wireload2x, make crossings)

- **Bench loop found no operating point at cwire 0.3 fF (make wireload2x at tt, commit 7b08dc6): gmin and
  source stepping failed, then "timestep too small" at node refb, in the deck and in its gear fallback.**
  Cause: the whole deck's operating point under the ring snapshot's .ic is fragile, not the wire load: the
  same deck with cwire 0.15 fF fails too, and the 1x deck's snapshot and vctl solve at 0.3 fF; the
  singular nodes are the dead-zone detector's and the sampler's dynamic nodes. Fix (in benches/loop.py,
  not made here): rshunt=1e12 in the deck's options, as benches/characterise.py has. On a copy with it,
  `signoff sim signoff/blusampler.toml loop --corner tt --at cwire=0.3e-15` (20.0 min) gave tie_pp_ps
  0.794, spur_dbc -50.7, spur_half_dbc -61.8, power_mw 0.964, all met.
- **The start-up deck stopped with "Too few parameters for subcircuit type lpf".** Cause: the filter gained
  its junction port z and benches/startup.sp kept four ports. Fix: z connected (it is the junction).
- **The block decks called a finished deck failed** (detector_tb_pw3 at tt): the log's "Dynamic gmin
  stepping failed" matched the word failed, though source stepping then completed the operating point.
  Fix: benches/blockdecks.py excuses those two gmin lines as benches/spice.py does.
- **The start-up deck failed at ss, 0 C and at ss with passives -15 % (first crossings run, commit
  1a545a5 plus fixes): "measure t_b out of interval".** Cause: it timed the ring from its 200th to its
  300th rising edge inside 120 ns, which needs 2.5 GHz; band 0 at vmid runs 1.8 GHz at ss, 0 C. Fix: 20
  periods from 95 ns (down to 0.8 GHz); vctl had settled in 40.8 ns there.

## Loop decks' operating point on the merged blocks

- **Bench loop at tt stopped at its lean phase deck's operating point** (make wireload2x at 1x, commits
  2c31d65 and 17f9c0d, 2026-12-21: "source stepping failed; timestep too small, trouble with node x1.rp1";
  band 11 and vctl 0.300 V with vmid in the window). Cause: with the ring held at its snapshot through .ic,
  the tap inverter leaves the divider's clock near mid-rail, and the dynamic nodes of its divide-by-2 and 2/3
  cells, in reset, have no DC path; the same deck without the divider solved. rshunt 1e12 or 1e11 helped
  one snapshot and not the next, nor did more gmin or source steps. Fix: the divider's reset state
  (benches/loop.py, div_reset_ic) held while the operating point is solved, in the lean decks and in the
  whole deck's op_hold; the failed deck then solves with no rshunt (rerun by hand in that run's folder).
- **Then the whole deck's operating point failed at tt for the corrected start** (make wireload2x at 1x,
  commit 240db8e: "trouble with node refb" after gmin and source stepping), where the start check's deck
  0.19 mV away had solved. Cause: the same fragility of a deck held at the ring's snapshot, with dynamic
  nodes and no DC path. Fix: rshunt=1e12 (under 1 pA a node) in bench loop's options, as bench agree and
  the block tables already had; that deck then solves with 1e10, 1e11 or 1e12 (rerun by hand in that
  run's folder).

## The logic's OpenROAD flow

- **The first routed blu_ctrl missed setup by 108 ps** (flow/flow.py by hand on the first constraints,
  2026-12-21: worst slack −108.3 ps, four endpoints). Causes, both in the constraints: the watchdog's Gray
  bus was named by its sending flops, and synthesis had merged gray_ref[3] into bin_ref[3], so that bit
  crossed unbounded and was timed as a synchronous path between the unrelated clocks (−1.9 ps); and the
  1 ns bound on ref_lost also covered the status and control ports, where the 0.8 ns output delay left
  0.2 ns for the path (−108 ps). Fix: the Gray bus bounded at its receiving flops (u_wd.gray_s), the
  synchronisers at theirs, and ref_lost's level to the ports bounded at 1 ns on top of the output delay
  (doc/flow.md).

## Power by block

- **With 0 V ammeters in divider.sp, bench loop at tt failed at its ring snapshot** (`signoff sim
  signoff/blusampler.toml loop --corner tt --out build/signoff-power`, commit 1ce82e5, 2026-12-21: "not
  settled after 3 decks", +6.1e-6 over 4 ns after 36 ns against a tolerance of 3e-6; band 11, vctl
  0.300119 V). Cause: the ammeters change no circuit, but they change the solver's matrix and so its
  rounding and time steps; the snapshot's settle test sits near that noise. The same lean deck with
  divider.sp as before settled after 24 ns (+2.0e-6), by hand through loop.ring_snapshot in scratch
  folders. Fix: blocks/ keeps its levels without ammeters; bench loop writes metered copies of the three
  levels into its run folder (metered_level) for its final whole deck only, so every other deck is as
  before. Open: the snapshot's settle test is near the solver's noise at tt, so another change that moves
  no circuit may fail it too.

## Reference divide-by-2 (blocks/rdiv2.sp, benches/pfd_h13.sp)

- **The TSPC div2's reset does not pull q low while ck is high.** With q high and b evaluated low in ck's
  high phase, stage 3's 4-fin pull-up stays on against the 1-fin reset device until ck falls and b
  precharges: a 0.5 ns pfd_rst inside ref's high phase left r2 high and shifted its count by one reference
  cycle (benches/pfd_h13.sp at ss by hand, 2026-12-21, first plan of episode 3). Cause: div2's stage-3 reset
  is ratioed, not static, while b is low. Fix: the reference divide-by-2 is rdiv2, whose reset holds both
  latches through gates; div2 stays the ring's prescaler, held in reset for many ring cycles. The deck's
  reset spans one low phase of ref so that the TSPC lane is reset at all.
- **Without a hold, rdiv2's r2 deck found no operating point at ss** (benches/centre.py --corner ss,
  commit a7a31e6, 2026-12-21: gmin and source stepping failed, then "Transient op failed"). Cause: in reset
  both devices of the slave nand's stack (k3) are off, one more node with no DC path beside the pfd's own;
  the same deck solved with k3 held, with r2 held, or without the pfd load. A first hold of k3 at 0 drew sf
  low through the nand (sb high) and left the latch in a wrong state: benches/pfd_h13.sp then missed its
  set-up aim at every corner (r2 never rose). Fix: characterise.R2_IC holds rdiv2's signal nodes mb, s, sf,
  sb and r2 at their reset values (the same in both phases of ck), never k3, while the operating point is
  solved, in the tables' decks, in bench loop's (op_hold) and in benches/pfd_h13.sp.

## Dead-zone detector at the comparison rate (benches/dzd_deadzone.sp)

- **The sticky flags were set by passed pulses of 1.0-1.5 ps** (review H9): at tt, narrow window, aup set
  1.0 ps and adn 1.5 ps beyond each side's edge, and 2.0 / 1.0 ps in the wide window (`python3
  benches/dzd_deadzone.py --corner tt`, the deck of commit 1684553 on dzd.sp of commit 7711c63,
  2026-12-21). Cause: the set device pulled the flag node down as soon as upg's runt reached about 0.44 V.
  Fix: the set is a stack gated by upg and by a slower copy of it (upd, dnd from the gate's own NAND through
  a minimum inverter), so the flag waits for the copy.
- **The first gated set, an rvt copy on both sides, needed 3.0 ps (up) and 4.25 ps (dn) at tt** once the
  copy's node carried its wire load (a trial on commit 1684553, not committed); lvt copies on both sides
  gave 2.5 / 2.5 ps at tt but 1.5 ps on the up side at ff (`python3 benches/dzd_deadzone.py --corner C`,
  commit b1e84c8, 2026-12-21). Cause: upg drives the pump's 4-fin
  inverter and dng a 1-fin one, so the up side's passed pulse grows more slowly. Fix: an rvt pull-up in the
  up side's copy only.
- **Trap stopped the dead-zone deck with "timestep too small"** (wide window, lead about 244 ps, at tt; the
  node named changed with the circuit: xbias.enb, then ib_cp with an ideal bias). Cause: a 45 ps step as the
  window's gate-capacitor node (a 60-fin NMOS) crossed the NMOS threshold; maximum steps of 50 ps and other
  tolerances did not help. Fix: the deck uses gear, which gave the same narrow ladder within 0.05 ps (about
  44 % more time points).
- **dzd_windows.sp's flag check failed at ss once the set was gated** (dzd_flag_kept_during_clr = 0,
  `python3 benches/blockdecks.py --corner ss dzd_windows fll_pfd_dzd`, commit 962dfbb, 2026-12-21). Cause:
  the narrow ladder's one passing pulse there (22 ps, upg peaking at 0.44 V) is a passed pulse shorter than
  the flag's gate, so it rightly set nothing. Fix: the narrow chain gets a 38 ps pulse after its ladder for
  the flag checks; the three checks read 1 at tt, ss and ff.
- **Trap's "timestep too small" in the dead-zone deck (above): the cause, and the deck back on trap.** The
  gate capacitor is not the cause (a linear 4 fF capacitor in its place stops the same way); the slow ramp
  is. The smallest deck that stops is two transistors, an unloaded minimum inverter whose input falls 0.6 V
  in 300 ps (tests/cases/trapstop/inverter_ramp.sp: trap, 200 ps maximum step, stops at 1.085 ns at tt).
  On such a ramp trap's step control grows the step (12, 24, 49 ps) until one step carries the inverter
  through its whole swing; that step's Newton fails, and so does every retry down to 2.5e-22 s. With clamp
  diodes on the squaring inverter's output, a stripped up side of the detector stopped with the diode to vdd
  named at every retry: the iterates sit far above the rail. ngspice's OSDI load evaluates a device at the
  last iterate, where its built-in devices start a new time point from a prediction off the last accepted
  one, and the BSIM-CMG card has no voltage limiting, so one failed step spoils every retry. In the deck the
  wide window's RC node (about 0.23 ns) is that ramp at the squaring inverter. Tried: maximum steps of 50 and
  20 ps (stopped at 20.7 and 36.7 ns), 10 ps (ran, about 1,000 points a comparison: 321 s at tt); Gear at
  200 ps ran, but its wide windows read 1.2 ps short, a step error (Gear at a 10 ps step or with the step
  marks agrees with trap). Fix: trap at 200 ps with a step-mark source in the wide chains, a corner every
  20 ps from 120 ps after the leading input's edge to 250 ps after the lagging one (the dead-zone
  document, "Step marks").


## Detector curves at the loop's band, every code (benches/det_curve.sp)

- **A deck parameter named ring was undefined inside `.if`** ("Undefined parameter [ring]", det_curve.sp,
  2026-12-21). Cause: ngspice 45 does not define a `.param` that shares its name with a subcircuit (ring);
  a ten-line deck with and without `.subckt ring` showed it. Fix: the switch between the running and the
  replayed ring is named live.
- **The replayed detector at a 5 ps step gave a chord slope over +-0.04 rad 10 % steeper than at 2 ps**
  (tt, band 11, code 2, six cycles; 8 ps gave 3.5 %, and 1 ps moved it 2.7 % the other way; scratch runs
  of det_curve.sp on commit 9b478d1, 2026-12-21). Cause: not isolated; the deck's own step control
  already takes about 1.6 ps on average at a 2 ps limit, so the limit changes the edges, not the count.
  Fix: the replayed decks keep the ring decks' 2 ps step.
- **The first check of the replay against the running ring failed at tt: 6.60 % against 5 %**
  (`python3 benches/model.py --corner tt --tables-only`, commit 1458b70, 2026-12-21; ss passed at 4.33 %).
  Cause: the running ring's falling zero sits 0.012 rad (tt) and about 0.014 rad (ss) after the replay's,
  a shift of the whole curve: the hold edge's kick on the taps is not in the replayed waveform, which is
  fitted over many periods. Compared at the same absolute phase, a shift on a 0.7 fC/rad slope reads as
  8-11 aC. Fix: the check compares the curves each from its own zero (as the tables hold them), the shift
  has its own bound (0.05 rad), and lock_phase_rad is the running ring's zero; at tt the check then reads
  3.67 % and +0.0121 rad.
- **The committed ss tables' K_d was ten times too large for every code** (kd_c_per_rad_pw3 -6559 aC/rad
  where the curve's slope is about -690; tests/cases/tables/ss, det_kd_bracket_rad 0.00042 rad). Cause:
  the step took K_d from the two points nearest the lock point, which at ss fell 0.00042 rad apart with
  charges of +0.86 and -1.90 aC, so the charge's rounding set the slope. Fix: each code's K_d is the slope
  of the pair that brackets its own zero on grids 0.08-0.10 rad wide there, and a pair under 0.02 rad fails
  the step (new ss tables: -692 aC/rad at pw 3).


## Pull-in from a large phase error (review H17; blocks/gmcell.sp, model/ case H17)

- **The loop at ff pulled its 25 ps start in over about 100 ns** (lock_corners 20.8 ps against 20; model
  case H17 on the committed tables, `make -C model pullin`, commit 0a91c97, 2026-12-21: 0.6 rad pulled in
  to 0.1 rad in 40-48 ns at ff and 36-44 ns at tt, bench loop's start in 120 ns at ff). Cause: the gm cell's
  pair in weak inversion saturates at about +-2 n kT/q of held input (+-79 mV at ff, 90 at tt, 112 at ss,
  benches/gm_range.sp), so the detector's charge stops rising 0.107 rad from the lock point at ff (0.15 at
  tt). The proportional path then gives at most that range times the crossover, 1.3 MHz at ff, against the
  start's 2 MHz. The trim cannot help: the charge's range is the same at every code. Fix: a large-signal
  boost pair in the gm cell (next items).
- **A degenerated main pair with 1:1 output copies (fo = 12) widened the range 2.6x but cut the control
  window** from 0.285 to 0.16 V at ff (0.28 to 0.16 at tt, 0.21 to 0.10 at ss; benches/window.py's sweep
  and window_from by hand, 2026-12-21), with 8-gate output stacks; 4-gate stacks were narrower still. Cause:
  the output's quiescent current tripled against the same small-signal current, so the copies' output
  conductance moved the current 3x further over the window. Not kept.
- **The first boost pair (2-stack diodes and 16-fin copies at 1 uA a fin) cut the detector's gain at lock**
  from 1100 to 658 aC/rad at ff, pw 2, and moved the lock point (characterise.detector_table by hand on the
  committed ring table, 2026-12-21). Cause: its diode nodes, about 40 fin-gates, recover from the ring's
  swing during tracking on 3 uA, about 160 ps, well past the pulse 42 ps after the hold edge. Fix: single
  devices at about 5 uA a fin, 20 uA a side, threshold 1.25x: 1036 aC/rad.
- **With lvt boost devices gm at zero input rose 7 % at ss and the ss window fell from 0.21 to 0.20 V.**
  Cause: their off-state leakage at 105 C. Fix: rvt diodes and copies; gm within 2 % and every window as
  before.
- **A symmetric boost pair left the detector 1.3x stronger on the late side** (-322 / +423 aC at +-0.6 rad, ff,
  pw 2): the sampled waveform's asymmetry, which the old table shows too (-118 / +175). Fix: the boost
  pair's sink copy 6 fins against the source's 4: -392 / +422 aC.
- **From -0.6 rad the loop still takes 60-84 ns at ff to stay within 0.1 rad** (case H17 on the tables
  made again, commit 3f3bd6e): it crosses zero at about 28 ns, overshoots to +0.12 rad and decays with the
  zero's time constant (about 50 ns). Cause: the detector is steeper on the late side near lock (1080
  against 810 aC/rad at ff, pw 2), so an overshoot onto the early side returns slowly; the old tables
  overshoot alike (+0.123 rad, 104 ns) and a clamped-linear detector with the same K_q does not (24 ns at
  0.3 rad). Not fixed: a listed miss of case H17.
- **Bench loop at ff is 1.8 ps from its final value when the window opens** (review H17's test asks for 1
  ps; `signoff sim signoff/blusampler.toml loop --corner ff --out build/signoff-pullin`, commit 1e2f62b,
  tie_pp_ps 2.226). Cause: the linear loop's tail after the large-signal pull-in, about 0.1 rad by 28 ns;
  within 1 ps from 64.5 ns. At tt (commit 9b43b82, pw 3, tie_pp_ps 3.516) the tail is 2.7 ps at 50 ns and
  within 1 ps from 87 ns. Not fixed.


## The pump as charge per passed pulse (model/, benches/cp_charge.py, benches/cp_step.sp)

- **With the measured charge per pulse the model's loop no longer locks at every N** (tt N = 17 and 18, ff
  N = 18 and 19 never lock; relock 190-5469 ns or never elsewhere; `model/blumodel --tables
  tests/cases/tables/C`, commit 04acdaf, 2026-12-21). Cause: the pump passes no charge for a pulse under
  about 25 ps at its input (tt, 20.6 ps: under 1e-18 C; 35.9 ps: 0.70 fC into vctl where I W gives 2.8 fC),
  while the dead-zone detector's flag is set by 2.6-3.0 ps; a narrow-window lead of 14-36 ps sets the flag
  and moves nothing, so the FLL stalls with the flag set and the narrow count never completes. Scaling the
  pump (0.7-3x) does not help. Open: the pump must pass pulses from the flag's minimum up (blocks/cp.sp).
- **After a pulse the pump keeps delivering charge for tens of ns** (tt, 50 ps up pulse: 6.8 fC into vctl
  and z during the pulse's first 0.5 ns, then 4.5 fC over 0.5-2 ns, 3.3 fC over 2-6 ns, 3.0 fC over
  6-16 ns, 1.7 fC over 16-29 ns; benches/cp_step.sp at vc = 0.305 V lengthened to 60 ns with 0 V sensors on
  the outputs, a variant run by hand). Cause: the switches sit at the rails, so with the switch open the
  4-stack's inner node psv falls to about vctl (0.32 V); a pulse lifts it to 0.67 V, and after the switch
  opens the stack, still biased on, discharges it into the output (0.47 V at 4 ns, 0.42 V at 26 ns after).
  The model's agreement with the one-pulse deck fails at every judged point, by 13 % to 28 times
  (model/tests/run_tests.cpp). Open: the pump's fix of review H11 (switches at the outputs, or the current
  steered to a buffered dummy).
- **The pump charge deck's 8 ns windows hold the previous pulse's tail** (tests/cases/tables: the first dn
  rows after the 201 ps up pulse read -0.37 fC at 10.7 ps, charge into vctl from a sinking pump). Cause:
  the tail above outlasts the comparison. Open: isolated pulses, or windows longer than the tail, in
  benches/cp_charge.sp once the tail is cut.
## Frequency loop's charge pump (benches/cp_charge.sp)

- **The rail-switched pump passed no charge below about 35 ps and carried charge into the next
  comparison** (`python3 benches/cp_charge.py --corner C`, deck of commit 4a153c2 on cp.sp of commit
  438c9d0, 2026-12-21): up q/IW 0.25 at 36 ps, dn 0.02-0.22; 0.65-1.11 above 50 ps, the dn side 10-50 %
  below the up side; 0.33-0.38 fC into vctl in the comparisons after a 200 ps up pulse. Cause: 4-fin (up)
  and 1-then-4-fin (dn) drivers into 258 fins of switch gates, and stacks whose inner nodes swing with the
  rail switches and recharge through weak-inversion mirrors. Fix: current steering at the mirrors' drains
  with a tapered driver (doc/pump.md); q/IW 0.92-1.31 from the first width that passes (16 ps at tt).
- **The steered pump's first form let adn set with no charge over 3 ps of lead** (tt 13.1-16.2 ps, ss
  17.3-20.2 ps, narrow window; a scratch copy of the dead-zone deck that integrates the pump's current, on
  cp.sp of commit 7f64b26, 2026-12-21). Cause: the detector's shortest passed pulses reach the pump as runts
  (0.52-0.64 V peak) that its lvt first inverter, with a 4-fin (up) or 1-fin (dn) input and a taper behind
  it, does not follow; lighter tapers (8 then 24 fins) changed nothing. Fix: the first inverter skewed low
  (rvt pull-up, slvt pull-down, same input fins): up now moves charge 1 ps before aup sets, dn leaves a band
  of about 1 ps (commit 9e96e49).
- **The idle rail-switched pump leaked 22.6-23.8 nA into z and 4.3-4.5 nA into vctl at ss, 105 C** (same
  runs). Cause: its off sram switches see nearly all of vdd - vctl (or vctl) with their gates at their
  sources. Fix: steering; the off switches' gates sit past their sources by vdd - vctl (or vctl) and the
  leak fell to 0.35 nA or less.
- **The deck's first pulse width (5 ps, then 9 ps at the source) never reached vdd/2 at the pump's input at
  ss**, and a width measured by rise count then paired the next pulse with this comparison's charge (a
  first form of the deck, not committed). Cause: the detector-sized driver turns a pulse under about 10 ps
  into a runt. Fix: each width is measured inside its own comparison, and the first set width is 12 ps
  (7.4-11.6 ps at the pump's input).
- **The dummy buffer rang for tens of ns after a pulse of a few hundred ps** (dum 17 mV under to 40 mV over
  z one ns before the next pulse at ss, after 200-500 ps pulses; a scratch copy of benches/cp_charge.sp on
  cp.sp of commit 9e96e49, 2026-12-21). Cause: its compensation capacitor went from the first stage's output
  to vss, but dum sees only current sources, so its own pole was as low as the first stage's. Fix: the
  capacitor from the first stage's output to dum (Miller, 0.25 pF): within 10 mV at ss, 15 mV at tt and
  29 mV at ff (commit 562af77).
- **The pump charge table's width axis was not the model's** (tt, middle of the window: a passed pulse of
  2.5 ps beyond the narrow window moved 5.2 fC through pfd, dzd and cp, where the table read at 2.5 ps gave
  nothing, and 50 ps moved 34.9 fC against the table's 26.7 fC; `python3 benches/cp_lead.py --corner tt
  --tables tests/cases/tables/tt --levels mid`, commit 3cdcbd9, 2026-12-21). Cause: the model's passed pulse
  is the lead beyond the window, while the pump charge deck's width is the pulse at the pump's input at
  vdd/2 from its own driver pair; once the detector passes anything, the pump's input already carries a
  pulse of about 10 ps. Fix: bench model's pumpq.csv and pumpidle.csv come from benches/cp_lead.py, which
  steps the lead through the dead-zone chain into the real filter (benches/characterise.py).
- **On the charge against lead no scale of the old pump's currents relocks within 200 ns** (mv = 3.5,
  mz = 18: ss and ff never relock at some N; every I_v scale 0.5-1.4 with I_z 0.3-1.2 misses at some
  corner; `python3 model/tests/pumpscan.py build/scan IV,IZ ...` on the committed tables with cp_lead's
  middle-level tables, 2026-12-21). Cause: the charge rises by 5-8 fC within the first picosecond past the
  window (about ten times I W's slope there), so the FLL's gain just beyond the edge is far above one and it
  limit-cycles about the window. Fix: I_z cut to 0.22 of its units (mz = 4, I_v unchanged), where the
  scan relocks in 166 / 182 / 186 ns at tt / ss / ff; the margin is thin (doc/relock.md).

## The detector tables hung on the trim (benches/characterise.py)

- **Bench model's tables at ff gave bw 20.9-27.1 MHz where the committed ones gave 19.1-24.7 MHz, with the
  same blocks** (`signoff run --only spec` on commit 799f30e, 2026-12-21: bench agree's ff tables against
  tests/cases/tables/ff). Cause: the loop's code (read from the trim) was measured on a denser phase grid
  than the other codes and gave each table's phase 0; the trim made from tables with code 2 densest chose
  code 3 at ff, whose sparser-grid K_d had read 10 % low, and the tables made with code 3 densest then put
  N = 19 and 20 over 25 MHz. A table set and the trim made from it did not agree. Fix: every code on the
  same grid, and a fixed code (REF_CODE = 3) for each table's phase 0 and the running-ring check, so the
  tables no longer depend on the trim; about 50 s more a corner.

## The flow's hold repair aborted on a half adder (flow/config.mk)

- **Bench flow failed in `make finish` at CTS after the trim was made again** (`signoff run --only spec` on
  commit 8c3c179, 2026-12-21, and the same by hand with buffer removal, gate cloning and pin swaps each
  turned off): OpenROAD's hold repair stopped with ODB-1200, "InsertBufferBeforeLoads: Load pin
  '_3962_/SN' is not connected to net '_0358_'". _3962_ is a HAxp5 half adder that synthesis's adder map
  placed although the platform lists it as dont-use; its output SN has timing arcs from its other output
  CON (net _0358_), and the resizer took SN for one of CON's loads (the open OpenROAD report
  "repair_timing hold repair crashes with ODB-1200 InsertBufferBeforeLoads due to stale load pin / net
  mismatch"). The new trim's reset values changed the netlist enough to reach it. Skipping the repair after
  CTS moved the same abort to the repair after global routing with the planted constraint fault applied,
  and a crash is no catch. Fix: no adder map in synthesis (ADDER_MAP_FILE empty), so no half-adder cell
  reaches placement.

## The pump charge deck on trap (benches/cp_lead.sp)

- **Trap stopped, then read charges 35 % off.** The deck had run Gear because trap stopped ("timestep too
  small") where the wide window's RC node falls past its squaring inverter on 160 and 205 ps pulses, even
  with the narrow window selected. Fix: step marks on those leads, as in the dead-zone deck. At 200 ps
  steps trap's pump current then rang from step to step and meas's integ read some charges up to 0.69 fC
  (35 %) off; the charges now come from running integrals (`integ()`) read at the marks, within 0.3 % of a
  20 ps run (doc/cost.md, "Pump charge, dead zone and noise: third round").
- **The dn side was measured 30 mV above its level.** Both sides ran in one deck from each level, and the up
  side's charge left vctl about 31 mV high (tt, 0.305 V) when the dn comparisons began. Resetting through
  the filter's hold between the sides stopped trap at a lone dz_clr edge in the gap at every corner. Fix:
  one run a side, each from its level; the dn rows moved by 1-5 %.

## Bench model's detector codes measured interleaved (benches/characterise.py)

- **K_d at tt read 3.9 % shallower than the running ring shows.** Bench model measures the codes on one
  grid with the codes inner (0.8 ns cycles), so each code 3 point followed a code 2 cycle; bench agree's
  own tables measure the loop's code alone, and near zero their replay matched the running ring within
  0.2 % where bench model's missed by 0.7-0.8 % (doc/cost.md, "Bench agree's own tables"). With only the
  codes the trim gives (code 3 alone at tt) the history is the loop's own again. Not a fix for
  --all-codes tables, which keep the interleaved grid.

## The dead-zone deck's operating point at ff (benches/dzd_deadzone.sp)

- **Gmin stepping failed at ff once d became a PWL.** With d's source written into the run's first include
  (dzd_run.spice, before the deck's own sources), every ladder's operating point at ff fell through
  dynamic and true gmin stepping to source stepping, and the step failed on the warnings; at tt it did not.
  The circuit was the same: only the order in which ngspice met the nodes, and so its matrix order, had
  changed. Fix: d's source sits where the PULSE stood, in a file of its own (dzd_d.spice), and the ladders'
  .nodeset file comes after every device; the operating point then converges as before at every corner.

## Relock over 200 ns at tt on another machine (model, RELOCK_F)

- **Relock read 209.9 ns at tt, N = 19, +1 %** in the clean-clone sign-offs of commits 2265e9b and 1a18e00,
  where the same code on an earlier machine read 186.1 ns. Cause: the block tables differ between machines in
  their last digits, and RELOCK_F's narrow window needs three or four pulses whose charge depends on where
  each lead falls past the window's edge; within 2 % of the pump's drawn currents the worst relock spans
  178-210 ns (doc/relock.md, "Relock on another machine"). Not fixed: the narrow-window frequency loop must
  change; the row stands on signoff/pending.

## Bench model at ss 0 C (benches/det_curve.sp, benches/ring_snap.sp)

- **At ss 0 C 0.665 V the detector's second curve (det_curve.sp replayed at vctl 0.192 V, the run folder's
  det_curve/curve2_run.spice) fell through dynamic and true gmin stepping to source stepping, and the step
  failed on the warnings.** Cause: no one node without a solution. In these OSDI BSIM-CMG decks Newton's
  first step from rest is NaN (a chain of two inverters does the same), so every deck reaches its
  operating point by dynamic gmin stepping, and in this deck that stepping failed at scattered points:
  29 of 875 op-only runs over vctl 0.15-0.45 V, replay phase, first code and five corner points (tt, ss,
  ff, ss 0 C at 0.665 and 0.735 V). Fix: the rest of ref's logic is held at ref low as well while the
  operating point is solved (rsb, ref, rdiv2's clock chain, the sampler's ckb and ckd), with the bias's
  enb and the gm cell's pulb: 0 of the same 875 fail, still by dynamic gmin stepping (only holding every
  node, the analog ones at their corner's values, solved it directly). curve1 at this point and at tt
  keeps its waveforms (i(vq) within 3 pA); its measured charges stay within 1e-4 aC but for one cycle,
  1.47 aC apart, where ngspice's meas integ switches between Simpson's and the trapezoid rule on step
  widths equal within 100 ulps: the same points read 92.78 or 94.25 aC (trapezoid 93.12 aC in both). The deck now
  reads each cycle's charge from a 1 fF charge meter of its own, which the solver integrates like its
  capacitors.
- **At ss 0 C 0.735 V ringnoise's snapshot (ring_snap.sp from rest, 12 ns at 4 ps; the run folder's
  ringnoise/) read 200.295 then 200.268 ps over 4-8 and 8-12 ns (1.35e-4, tolerance 1e-4).** Cause: at
  band 14 the three off band plates' far nodes start 22 mV above their level and the tail node vt 0.6 mV,
  and both settle with about 1 ns (the V-to-I and the tail's diode node settle within 1 ns), so at 4-5 ns
  the period still stood 4.5e-4 high and the first window held 1.5e-4 of the settling (the same at 2 ps);
  at 4 ps a settled ring's 1 ns means also wander by about 1e-4 (2e-6 at 2 ps). Fix: the snapshot runs
  again 4 ns longer while its last two windows disagree, up to 24 ns, then fails: here 16 ns reads
  3.7e-5. At tt, ss and ff (band and vctl of tests/cases/tables) it stops at 12 ns, bit for bit as before.

## Bandwidth over 25 MHz at slow devices, 0 C (rtl/blu_trim.svh, benches/characterise.py)

- **At ss devices, 0 C, bench model read bw_mhz 26.66 MHz at 0.665 V (N = 16; 23.07-26.66 over N = 16..20)
  and 33.02 MHz at 0.735 V (22.84-33.02), against 15-25 MHz** (rows bandwidth_slow_cold, peaking_slow_cold;
  `signoff sim signoff/blusampler.toml model --corner ss --at temp=0 --at vdd=...`, 2026-12-23, on the
  detector measured at every band in use). Cause: the trim set pw from the band's offset alone, clamped at
  +3, and was scored at the three corners only. Slow devices land at offsets +3 to +5 hot and cold alike,
  all given pw 5, while the ring's K_v at lock is a fifth higher at 0 C than at 105 C; at 0.735 V the
  search lands a band lower, where the detector's gain is higher. The model had hidden part of it: its
  detector tables came from one band a corner (the gain falls by about a sixth from the lowest band in use
  to the highest), read the slope at the zero as the chord over +-0.05 rad, and took each cycle's charge
  from ngspice's meas integ, which moved by up to 1.5 aC between runs of one waveform. Fix: the detector
  is measured at every band the search picks, with points at +-0.02 rad and the deck's own charge meter;
  the trim covers offsets -4 to +5 (TRIM89 at 0x12), and model/trimgen scores every point of
  tests/cases/tables: the three corners, the supply and temperature ends at each process corner, and ff
  devices with nominal passives. On those tables every point and N lies at 15.1-23.3 MHz with peaking at
  most 1.62 dB.

## The divider stops at 105 C (blocks/div23.sp)

- **At 105 C, with tt devices at 0.665 V and ss devices at 0.735 V, the divider gave one div_out pulse at
  N = 20 (5 GHz) and then none** (bench model's divider deck, by hand, `python3 benches/model.py
  --tables-only` at those points, 2026-12-23; the replayed taps and the running ring alike). Cause: in its
  divide-by-3 cycle the third 2/3 cell (xc2) leaves f2 floating high for one f1 period; charge sharing into
  its blocked stack and the clock's coupling sag it by about 75 mV, and at 105 C the last cell's TSPC clock
  devices then half-switch (its bf falls to half of vdd), so the modulus pulse stops. The ss corner itself
  fails the same way at N = 21-23, outside the range. Fix: in each 2/3 cell an inverter of sw (swb) and an
  NMOS beside Nn2 gated by swb, so that in the swallow bf falls and Np4 holds f high statically (three
  devices a cell). The failing divider decks of those two points, run again by hand with the mended cell
  (2026-12-23), divide by 2N at every N from 16 to 23 with the replayed ring at its own frequency, at 1.1,
  1.2 and 1.3 times it (N = 16 and 20) and at 0.5 and 0.7 times it (N = 20 and 23); the cell before the fix
  still stops at N = 20 there.
  Every table of tests/cases/tables was made again on the mended cell, each point's loop at N = 20.

## The detector's gain against whole reference cycles (benches/characterise.py)

- **Reported: at ff devices, 0 C, 0.665 V the loop's bandwidth reads 25.8 and 26.5 MHz at N = 19 and 20
  (band 7 and 8, pw 3) when K_d is measured with the phase held over whole 4 ns reference cycles (0.280
  and 0.268 uA/rad), where the tables, made in 0.8 ns cycles, read 11-27 % less.** Not reproduced on this
  project's decks: at band 8, code 3, the charges in 0.8, 2 and 4 ns cycles, with each phase held one to
  three cycles, agree within 0.2 aC and their chord over +-0.02 rad within 0.5 % (891-895 aC/rad, 0.223
  uA/rad); the running ring gives 862-874 aC/rad, and a largest step of 0.25 ps 893.5 (doc/detector.md,
  "Whole reference cycles"). The whole transistor loop at ff (bench agree by hand) fits the model best
  with the detector's charges 5-10 % above the tables' and worse at 1.32 times them than at 1.0. Rows
  bandwidth_fast_cold and peaking_fast_cold hold fast devices at 0 C and both supply ends; bench model at
  0.665 V read 15.25-21.62 MHz and at most 1.57 dB (`signoff sim ... model --corner ff --at temp=0 --at
  vdd=0.665`, 2026-12-23), met. Bench model now measures the loop's code in whole reference cycles, each
  phase held two cycles, and fails where that K_d leaves the curve's by more than 5 % (+0.61 % at tt, pw
  3; +0.32 % at ff, 0 C, 0.665 V, pw 2). No circuit or trim was changed.

## Relock over 200 ns at two corner points (rtl/blu_act.sv, RELOCK_F's narrow count)

- **On the 14 points of tests/cases/tables relock read 217.8 ns at ff_v0735_t105 (N = 20, +1 %) and 202.0
  ns at tt_v0665_t105 (N = 17, +1 %), and 209.9-262.6 ns and 181.8-210.1 ns there with both pump currents
  scaled 0.98-1.02.** Cause: after the large-signal FLL a residual of 0.02-0.08 % drifts through a 23-36 ps
  narrow window and fires one to four more pulses from leads just past its edge, where the pump's charge
  rises steeply; each restarted the four-reading count, so lock came 72 ns after the last. Fix: in RELOCK_F
  an event that ends a run of at most three begun from a quiet reading counts as the first reading of the
  next span (the pulse turns the phase back from the edge); a ring that does not answer the pump still
  restarts the count. Worst 178.2 ns at scale 1, 181.8 ns over 0.98-1.02 in 0.01 steps (doc/relock.md).
- **Crediting only a single event (attempt 1) left 209.9 ns at ff_v0735_t105.** Cause: adn sets 0.5 ps of
  lead before the dn pump moves charge, so a crossing there fires two events in a row. Fix: runs of up to
  three count.
- **The same rule in ACQ_F moved R1's divider-delay sweep off its limit** (synthetic ff tables, N = 16:
  locked with a lead of 160 ps, 23.7 ps beyond t_dz - 50 ps). Cause: acquisition left the narrow window
  sooner and the sampler settled on a zero that far from the window's centre. Fix: the rule is enabled in
  RELOCK_F alone (edge_en).
- **Not robust at every pump scale: 206.1 ns at ff_v0735_t105 with both currents at 1.0075, 194.1 ns at tt
  (1.0025) and tt_v0735_t0 (0.995).** Cause: a crossing to the far edge after two quiet readings, and the
  FLL creeping onto the dn edge where flags set with little or no charge. Open: the pump's and the dead
  zone's shape at the edge.
- **Row relock_hot read 205.9 ns at tt, 105 C, 0.665 V (N = 20, +1 %, step on r2's rise), once the
  divider divided there** (bench model_ends' own tables, clean-clone sign-off of commit a608298). Cause:
  the same narrow-window count; the same tables with both pump currents at 0.98-1.02 read at most 166.3 ns.
  Open after the three attempts above (signoff/pending).
