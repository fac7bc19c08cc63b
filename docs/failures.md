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
  relock budgets, next issue).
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
