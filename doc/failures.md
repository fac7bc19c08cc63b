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
  stops, the bench reruns it with Gear and prints integration_fallback = 1. The start-up deck ties en and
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
