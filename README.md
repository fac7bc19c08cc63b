# blusampler

blusampler is a 4.0–5.0 GHz integer-N sub-sampling PLL on ASAP7 FinFETs (predictive models, pre-layout):
the clock source of the PHY of an HBM-class stacked-memory interface. A 250 MHz reference and N = 16…20
give 4.0…5.0 GHz. The sub-sampling phase detector reads the ring's phase directly at each reference edge
through a gm cell gated by a pulser, whose width sets the loop gain; a dead-zone frequency-locked loop runs
beside it and stays silent while locked. Supply 0.7 V ±5 %, 0 to 105 °C. It follows the published design
"A 14 GHz Integer-N Sub-Sampling PLL With RMS-Jitter of 85.4 fs Occupying an Ultra Low Area of 0.0918 mm²",
with a ring in place of the LC oscillator (the kit has no inductor) and TSPC dividers in place of CML.

## Block diagram

```
 ref ─┬─► sampler: isolation inverters, NMOS track/hold ×2 ─ sp,sn ─► gmcell ──┐ i_ss (during pul)
      ├─► pulser: en, (2+pw) unit delays after the hold edge ─ pul ┘            ▼
      │                                                        vctl ●── lpf: Rz ─ vz ─ Cz to vss, Cp on vctl,
      │                                                              │        hold: vz → vmid
      ├─► div2 (ref/2, held by pfd_rst) ─ r2 ─► pfd ─ up,dn ─► dzd (narrow) ─ upg,dng ─► cp ─ I_v into vctl,
      │                                   ▲                  │ aup, adn (sticky)            I_z into vz
      │        div_out ◄─ div23 ×4 (M = 16+nsel) ◄─ div2 (/2) ◄─ ring tap p2/n2
      ▼                                   │
   blu_ctrl (rtl/, clocked by ref and div_out): band[3:0] pw[2:0] pul_en nsel[3:0] hold div_rst
   pfd_rst narrow dz_clr bias_en ─► analog; lock, cal_fail, n_err, registers
   ring: 3 pseudo-differential stages, keepers, current-source tail from a V-to-I on vctl, 4-bit band caps ─► outbuf ─► clk_out
   bias: constant-gm (gm·R tracks the filter resistor), start-up circuit; ib_gm, ib_cp, vmid
```

## Results

<!-- RESULTS -->
From `signoff run signoff/blusampler.toml` of 2026-12-20 10:38 UTC (verdict OPEN; run by .ci/run in a clean clone of commit 4fee8a0, whose circuits, benches and configuration are this commit's, spec/values.csv), made into this table by benches/results.py. Pre-layout, on ASAP7's predictive models; every figure is a simulation of the corner's transistors.

| row | figure | limit | measured (corner: value) | state |
|---|---|---|---|---|
| tuning_low | vco.fmin_ghz | ≤ 4 GHz | tt temp=0: 3.40699; tt temp=105: 3.13312; ss temp=0: 2.2089; ss temp=105: 2.05587; ff temp=0: 5.20157; ff temp=105: 4.72579 | pending (signoff/pending) |
| tuning_high | vco.fmax_ghz | ≥ 5 GHz | tt temp=0: 5.92648; tt temp=105: 5.26092; ss temp=0: 4.00234; ss temp=105: 3.577; ff temp=0: 8.59493; ff temp=105: 7.57298 | pending (signoff/pending) |
| band_overlap | vco.overlap_pct | ≥ 30 % | — | pending (signoff/pending) |
| bandwidth | model.bw_mhz | 15 to 25 MHz | — | pending (signoff/pending) |
| peaking | model.peaking_db | ≤ 2 dB | — | pending (signoff/pending) |
| lock_time | model.lock_us | ≤ 1.5 us | — | pending (signoff/pending) |
| relock | model.relock_ns | ≤ 200 ns | — | pending (signoff/pending) |
| relock_stretch | model.relock_ns | ≤ 100 ns | — | stretch |
| jitter | model.jitter_ps | ≤ 5 ps | — | pending (signoff/pending) |
| jitter_stretch | model.jitter_ps | ≤ 4 ps | — | stretch |
| lock_typical | loop.tie_pp_ps | ≤ 20 ps | tt: 2.429 | met |
| lock_corners | loop.tie_pp_ps | ≤ 20 ps | tt: 2.429; ss: 25676.3; ff: 29722.8 | pending (signoff/pending) |
| ref_spur | loop.spur_dbc | ≤ -35 dBc | tt: -59.48; ss: 11.31; ff: 7.23 | pending (signoff/pending) |
| half_ref_spur | loop.spur_half_dbc | ≤ -35 dBc | tt: -61.27; ss: 19.52; ff: 13.46 | pending (signoff/pending) |
| power | loop.power_mw | ≤ 15 mW | tt: 0.812 | met |
| agreement | agree.step_error_pct | ≤ 20 % | — | pending (signoff/pending) |
| duty_low | buffer.duty_lo_pct | ≥ 47 % | — | pending (signoff/pending) |
| duty_high | buffer.duty_hi_pct | ≤ 53 % | — | pending (signoff/pending) |
| logic_bench | logic.bench_failures | ≤ 0  | — | pending (signoff/pending) |
| logic_reset | logic.reset_failures | ≤ 0  | — | pending (signoff/pending) |
| logic_coverage | logic.line_coverage_pct | ≥ 90 % | — | pending (signoff/pending) |
| flow_ref_period | flow.ref_period_ns | ≤ 4 ns | — | pending (signoff/pending) |
| flow_div_period | flow.div_period_ns | ≤ 4 ns | — | pending (signoff/pending) |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | — | pending (signoff/pending) |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | — | pending (signoff/pending) |
| flow_drc | flow.drc_violations | ≤ 0  | — | pending (signoff/pending) |
| logic_power | flow.power_mw | ≤ 1 mW | — | stretch |
<!-- /RESULTS -->

Plots: doc/tuning_tt.png, the ring's tuning curves at tt 25 C with the control window (benches/vco.py
run by hand at tt 25 C, drawn by benches/plot_tuning.py); doc/lock_tt.png, vctl and the output's timing
error in the tt run of bench loop of the same sign-off run as the table, a clean clone's `.ci/run` (drawn by
benches/plot_lock.py).
The behavioural-to-transistor swap is recorded in doc/swaps.md, the time-step comparison in
doc/stepcheck.md.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, the ASAP7 kit under
$PDK_ROOT, g++, Verilator, Icarus Verilog, Python 3 with numpy, and `signoff` on the path):

    make loop     # the main job: the whole transistor loop at typical (CORNER=ss or ff for the others);
                  # it prints each stage as it starts and the deck's simulated time while it runs
    make check    # the tests: meas/ and model/ known-answer tests, then `signoff run signoff/blusampler.toml`

`.ci/run` installs what is missing, prints signoff/pending and runs `make check`.

Other targets (CORNER=tt, ss or ff where a corner applies):

| target | what it runs |
|---|---|
| `make model` | the block tables at the corner, then the model: bw_mhz, peaking_db, lock_us, relock_ns for N = 16…20 |
| `make model-cases` | the model's review cases (R1 divider-delay sweep, R5, R9, S1, S2, R7/S3 warm-up) |
| `make agree` | the model against the whole transistor deck after a 10 ps reference step |
| `make logic` | the Verilator bench around the model, the Icarus reset test, line coverage |
| `make blocks` | the block decks (dead-zone windows R1, start-up R10, divider, pump, detector, bias), then the vco bench |
| `make vco` | the oscillator bench |
| `make test` | the short tests with known answers (meas/, model/) |
| `make behav-loop`, `make swaps` | the loop on behav/, and the behavioural-to-transistor swap (doc/swaps.md) |
| `make stepcheck`, `make plots` | the 1/2/4 ps step comparison (doc/stepcheck.md); the PNG plots in doc/ |

## Sign-off

`signoff` is the project's sign-off tool and the project needs it: `signoff run signoff/blusampler.toml`
runs every bench at every corner against the locked limits (signoff/blusampler.limits.toml, an equal copy
of the specification's locked file). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that all that failed stands in signoff/pending with its reason; that is not signed off.

## Layout of the repository

| folder | holds |
|---|---|
| blocks/ | the twelve leaf blocks, hand-written ASAP7 SPICE, one a file; detector.sp, divider.sp, blusampler.sp above them |
| behav/ | behavioural versions of the leaves, same ports, used to close the loop first |
| rtl/ | the control logic blu_ctrl, SystemVerilog (doc/logic.md) |
| tb/ | the logic's benches: Verilator around the model, the Icarus reset test, coverage |
| model/ | the event-driven C++ loop model around the Verilated blu_ctrl, its tests and review cases |
| benches/ | the command benches (vco, model, agree, loop), the block tables, block decks, the control window, plots |
| tests/ | cases/ (block tables, synthetic tables), faults/ (planted-bug patches) |
| meas/ | blumeas, the C++ measurement tool (raw files, edges, timing error, spur DFT, jitter), with tests |
| signoff/ | the configuration, the locked limits copy, the pending list |
| doc/ | conventions, design failures, the design review (design_review.rst), ring, logic, loop, relock notes, plots |
