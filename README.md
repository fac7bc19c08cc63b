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
      ├─► rdiv2 (static ref/2, pfd_rst) ─ r2 ─► pfd ─ up,dn ─► dzd (narrow) ─ upg,dng ─► cp ─ I_v into vctl,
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
From `signoff run signoff/blusampler.toml` of 2026-12-23 21:48 UTC (verdict OPEN; the clean-clone sign-off of commit a608298, spec/values.csv), made into this table by benches/results.py. Pre-layout, on ASAP7's predictive models; the source column says where each figure comes from.

| row | figure | limit | source | measured (corner: value) | state |
|---|---|---|---|---|---|
| agreement | agree.step_error_pct | ≤ 20 % | model against schematic | tt: 1.7; ss: 2.8; ff: 7.3 | met |
| tuning_low | vco.fmin_ghz | ≤ 4 GHz | schematic (transistors) | tt temp=0: 2.16281; tt temp=105: 2.35064; ss temp=0: 1.37333; ss temp=105: 1.50024; ff temp=0: 3.49772; ff temp=105: 3.67405 | met |
| tuning_high | vco.fmax_ghz | ≥ 5 GHz | schematic (transistors) | tt temp=0: 8.25864; tt temp=105: 7.77469; ss temp=0: 5.66005; ss temp=105: 5.33711; ff temp=0: 12.0117; ff temp=105: 11.1828 | met |
| band_overlap | vco.overlap_pct | ≥ 30 % | schematic (transistors) | tt temp=0: 225.701; tt temp=105: 100.914; ss temp=0: 198.257; ss temp=105: 103.992; ff temp=0: 346.75; ff temp=105: 175.88 | met |
| bandwidth | model.bw_mhz | 15 to 25 MHz | model, on block tables from the corner's transistors | tt: 20.4604; tt: 20.6956; tt: 20.4335; tt: 20.4565; tt: 21.3254; ss: 20.91; ss: 17.0056; ss: 19.2587; ss: 17.7811; ss: 16.38; ff: 15.0865; ff: 16.2273; ff: 17.2139; ff: 17.2204; ff: 17.324 | met |
| peaking | model.peaking_db | ≤ 2 dB | model, on block tables from the corner's transistors | tt: 1.01178; tt: 1.00221; tt: 1.01571; tt: 0.979616; tt: 0.981109; ss: 0.785948; ss: 0.897796; ss: 0.848387; ss: 0.873443; ss: 0.947887; ff: 1.64467; ff: 1.53305; ff: 1.45463; ff: 1.47079; ff: 1.40953 | met |
| lock_time | model.lock_us | ≤ 1.5 us | model, on block tables from the corner's transistors | tt: 0.8; tt: 0.952; tt: 0.712; tt: 0.776; tt: 0.824; ss: 0.784; ss: 0.856; ss: 0.8; ss: 0.704; ss: 0.816; ff: 0.76; ff: 0.872; ff: 0.736; ff: 0.728; ff: 0.72 | met |
| relock | model.relock_ns | ≤ 200 ns | model, on block tables from the corner's transistors | tt: 130.693; tt: 165.657; tt: 138.614; tt: 161.616; tt: 146.535; ss: 126.733; ss: 153.535; ss: 138.614; ss: 169.697; ss: 118.812; ss: 133.333; ss: 165.657; ss: 122.772; ss: 125.253; ff: 146.535; ff: 165.657; ff: 157.576 | met |
| relock_stretch | model.relock_ns | ≤ 100 ns | model, on block tables from the corner's transistors | tt: 130.693; tt: 165.657; tt: 138.614; tt: 161.616; tt: 146.535; ss: 126.733; ss: 153.535; ss: 138.614; ss: 169.697; ss: 118.812; ss: 133.333; ss: 165.657; ss: 122.772; ss: 125.253; ff: 146.535; ff: 165.657; ff: 157.576 | stretch |
| jitter | model.jitter_ps | ≤ 5 ps | model, on block tables from the corner's transistors | tt: 2.35253; tt: 2.34375; tt: 2.37203; tt: 2.30542; tt: 2.3138; ss: 2.39575; ss: 2.57017; ss: 2.47339; ss: 2.51262; ss: 2.61819; ff: 2.30079; ff: 2.16967; ff: 2.08062; ff: 2.09532; ff: 2.02784 | met |
| jitter_stretch | model.jitter_ps | ≤ 4 ps | model, on block tables from the corner's transistors | tt: 2.35253; tt: 2.34375; tt: 2.37203; tt: 2.30542; tt: 2.3138; ss: 2.39575; ss: 2.57017; ss: 2.47339; ss: 2.51262; ss: 2.61819; ff: 2.30079; ff: 2.16967; ff: 2.08062; ff: 2.09532; ff: 2.02784 | stretch |
| lock_typical | loop.tie_pp_ps | ≤ 20 ps | schematic (transistors) | tt: 3.453 | met |
| lock_corners | loop.tie_pp_ps | ≤ 20 ps | schematic (transistors) | tt: 3.453; ss: 4.407; ff: 2.095 | met |
| ref_spur | loop.spur_dbc | ≤ -35 dBc | schematic (transistors) | tt: -47.26; ss: -44.84; ff: -60.64 | met |
| half_ref_spur | loop.spur_half_dbc | ≤ -35 dBc | schematic (transistors) | tt: -58.4; ss: -56.3; ff: -63.6 | met |
| power | loop.power_mw | ≤ 15 mW | schematic (transistors) | tt: 1.063 | met |
| duty_low | buffer.duty_lo_pct | ≥ 47 % | schematic (transistors) | tt: 47.993; ss: 47.803; ff: 47.582 | met |
| duty_high | buffer.duty_hi_pct | ≤ 53 % | schematic (transistors) | tt: 51.458; ss: 51.52; ff: 51.014 | met |
| logic_bench | logic.bench_failures | ≤ 0  | logic benches | tt: 0 | met |
| logic_reset | logic.reset_failures | ≤ 0  | logic benches | tt: 0 | met |
| logic_coverage | logic.line_coverage_pct | ≥ 90 % | logic benches | tt: 97.8 | met |
| flow_ref_period | flow.ref_period_ns | ≤ 4 ns | OpenROAD flow | tt: 4 | met |
| flow_div_period | flow.div_period_ns | ≤ 4 ns | OpenROAD flow | tt: 2.5 | met |
| flow_setup | flow.setup_slack_ns | ≥ 0 ns | OpenROAD flow | tt: 0.5839 | met |
| flow_hold | flow.hold_slack_ns | ≥ 0 ns | OpenROAD flow | tt: 0.0179 | met |
| flow_drc | flow.drc_violations | ≤ 0  | OpenROAD flow | tt: 0 | met |
| logic_power | flow.power_mw | ≤ 1 mW | OpenROAD flow | tt: 0.331 | stretch |
| bandwidth_slow_cold | model_ends.bw_mhz | 15 to 25 MHz |  | ss temp=0 vdd=0.665: 21.3975; ss temp=0 vdd=0.665: 20.3953; ss temp=0 vdd=0.665: 19.6267; ss temp=0 vdd=0.665: 19.1292; ss temp=0 vdd=0.665: 18.732; ss temp=0 vdd=0.735: 17.9149; ss temp=0 vdd=0.735: 20.1559; ss temp=0 vdd=0.735: 18.5434; ss temp=0 vdd=0.735: 19.856; ss temp=0 vdd=0.735: 18.0937 | met |
| peaking_slow_cold | model_ends.peaking_db | ≤ 2 dB |  | ss temp=0 vdd=0.665: 0.786893; ss temp=0 vdd=0.665: 0.793007; ss temp=0 vdd=0.665: 0.849674; ss temp=0 vdd=0.665: 0.833644; ss temp=0 vdd=0.665: 0.847344; ss temp=0 vdd=0.735: 0.882804; ss temp=0 vdd=0.735: 0.803356; ss temp=0 vdd=0.735: 0.849658; ss temp=0 vdd=0.735: 0.85775; ss temp=0 vdd=0.735: 0.882806 | met |
| bandwidth_fast_cold | model_ends.bw_mhz | 15 to 25 MHz |  | ff temp=0 vdd=0.665: 15.2542; ff temp=0 vdd=0.665: 15.935; ff temp=0 vdd=0.665: 15.9739; ff temp=0 vdd=0.665: 21.6192; ff temp=0 vdd=0.665: 21.3534 | met |
| peaking_fast_cold | model_ends.peaking_db | ≤ 2 dB |  | ff temp=0 vdd=0.665: 1.55864; ff temp=0 vdd=0.665: 1.56679; ff temp=0 vdd=0.665: 1.54781; ff temp=0 vdd=0.665: 1.24665; ff temp=0 vdd=0.665: 1.25638 | met |
| relock_hot | model_ends.relock_ns | ≤ 200 ns |  | tt temp=105 vdd=0.665: 162.376; tt temp=105 vdd=0.665: 141.414; tt temp=105 vdd=0.665: 130.693; tt temp=105 vdd=0.665: 165.657; tt temp=105 vdd=0.665: 170.297; tt temp=105 vdd=0.665: 153.535; tt temp=105 vdd=0.665: 154.455; tt temp=105 vdd=0.665: 205.941; tt temp=105 vdd=0.665: 161.616; tt temp=105 vdd=0.735: 150.495; tt temp=105 vdd=0.735: 165.657; tt temp=105 vdd=0.735: 122.772; tt temp=105 vdd=0.735: 146.535; tt temp=105 vdd=0.735: 145.455; tt temp=105 vdd=0.735: 161.616; ff temp=105 vdd=0.665: 154.455; ff temp=105 vdd=0.665: 157.576; ff temp=105 vdd=0.665: 138.614; ff temp=105 vdd=0.665: 149.495; ff temp=105 vdd=0.665: 142.574; ff temp=105 vdd=0.735: 138.614; ff temp=105 vdd=0.735: 165.657; ff temp=105 vdd=0.735: 142.574; ff temp=105 vdd=0.735: 157.576; ff temp=105 vdd=0.735: 146.535; ff temp=105 vdd=0.735: 178.218; ff temp=105 vdd=0.735: 149.495 | pending (signoff/pending) |
<!-- /RESULTS -->

That clean-clone `.ci/run` (commit a608298, 2026-12-23, alone on the machine) ended SIGNOFF OPEN with exit 0:
spec 28 of 29 items, the four faults caught, in 37.6 minutes on 8 cores and 231.4 core-minutes of CPU
(doc/cost.md). The one open item is the project's row relock_hot, on signoff/pending: relock reads 205.9 ns
at tt devices, 105 C, 0.665 V (N = 20, +1 %), over its 200 ns, and 157.6-178.2 ns at its other three points;
with the pump's currents 1-2 % off on the same tables it reads at most 166.3 ns there. The model's other
rows hold at every corner, at slow devices, 0 C and both supply ends and at fast devices, 0 C and 0.665 V
(the project's rows bandwidth_slow_cold, peaking_slow_cold, bandwidth_fast_cold, peaking_fast_cold): the
detector is measured at every band the loop uses, and the trim (pw from the band's offset, -4 to +5) is
scored at 14 points, the three corners, the supply and temperature ends of each process corner and ff
devices with nominal passives, where every N lies at 15.1-23.3 MHz (tests/cases/tables, model/trimgen).
ff at N = 16 sits 0.09 MHz inside the 15 MHz bound: the pulse code's step there is a third of the
bandwidth, and ff devices at 105 C and 0.735 V, on the same offsets, take the next code over 25 MHz.
Relock reads 166 / 170 / 166 ns at tt / ss / ff, within a few reference cycles of its 200 ns on the tables
of any machine (doc/relock.md); the relock stretch of 100 ns is missed. The sign-off's time is under its
45-minute limit here but over the 35-minute and 220-core-minute aims, and the slower machine's was not run
(signoff/pending, run-cost-deck). Review H17's pull-in from -0.6 rad at ff stays a listed miss
(signoff/pending, h17-pullin-ff). doc/relock.md, doc/agree.md, doc/loop.md, doc/pump.md,
doc/detector.md, doc/deadzone.md and doc/rdiv2.md give the steps of the frequency loop's redesign. The
logic goes through the stock OpenROAD flow on asap7 routed with no violation and positive slack at the slow
and fast corners with a 5 % derate, 0.331 mW at typical (doc/flow.md); the fourth fault is a slip in its
constraints. Jitter is an estimate from the ring's ISF and its devices' noise (doc/jitter.md); the duty over
64 mismatch seeds is in doc/buffer.md; every bench at twice the wire load is in doc/wireload2x.md (tt, no
miss), the crossings of the ranges in doc/crossings.md.

The datasheet, doc/datasheet.md (`make datasheet`, from that run's figures in doc/datasheet_figures.csv),
gives every row at every corner with its source and state, the jitter by source, the power by block, the
area by block, the ports and registers, and the departures from the published design.

Plots: doc/tuning_corners.png, the ring's tuning curves at tt, ss and ff at 0 and 105 C with each control
window (benches/plot_tuning_corners.py, `make datasheet-figures` on the run above); doc/tuning_tt.png, the
same at tt 25 C (`python3 benches/vco.py --corner tt --temp 25` by hand on commit 9e3b2d2, 2026-12-20,
benches/plot_tuning.py); doc/lock_tt.png, vctl and the output's timing error of bench loop at tt in the run
above (benches/plot_lock.py from that run's folder); doc/phase_noise_tt.png, the output's phase noise by
source at tt, N = 18 (`make pnplot` on the committed tables, commit a608298); doc/lock_sequence_tt.png, the
model's cold lock from reset at tt, N = 18, band search to lock flag (`make seqplot` on the committed
tables); doc/layout_blu_ctrl.png, the routed logic (`make layoutplot` on bench flow's GDS in the run above).
The ring's repair is in doc/ring.md, the logic in doc/logic.md and doc/flow.md, the loop bench in
doc/loop.md, the agreement attempts in doc/agree.md, the relock attempts in doc/relock.md, the run cost in
doc/cost.md, the design review's findings in doc/design_review.rst. The behavioural-to-transistor swap is
recorded in doc/swaps.md, the time-step comparison in doc/stepcheck.md.

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind (ngspice 45, the ASAP7 kit under
$PDK_ROOT, g++, Verilator, Icarus Verilog, Python 3 with numpy, OpenROAD-flow-scripts with its asap7 platform in
$FLOW_HOME with Yosys and OpenROAD, and `signoff` on the path; the plots use matplotlib, the layout plot $PYTHON_EXE, a Python with klayout):

    make loop     # the main job: the whole transistor loop at typical (CORNER=ss or ff for the others);
                  # it shows the bench's log (each stage, the deck's simulated time) while signoff sim
                  # runs it, then signoff's figures
    make check    # the tests: meas/ and model/ known-answer tests, then `signoff run signoff/blusampler.toml`

On the machine of the sign-off above, `make loop` took 13.7 minutes from a fresh clone with an empty HOME
(doc/cost.md). `.ci/run` installs what is missing, prints signoff/pending and runs `make check`.

Other targets (CORNER=tt, ss or ff where a corner applies):

| target | what it runs |
|---|---|
| `make model` | the block tables at the corner (the detector at every band the loop uses, at the codes the trim gives; with the ring's ISF and noise decks), then the model: bw_mhz, peaking_db, lock_us, relock_ns and jitter_ps for N = 16…20 |
| `make model-cases` | the model's review cases (R1 divider-delay sweep, R5, R9, S1, S2, R7/S3 warm-up) |
| `make agree` | bench agree's own tables (what the locked step uses), then the model against the whole transistor deck after a 10 ps reference step |
| `make buffer` | the ring at 4.5 GHz with the output buffer and the spine load over 64 mismatch seeds: duty_lo_pct, duty_hi_pct |
| `make logic` | the Verilator bench around the model, the Icarus reset test, line coverage, then bench flow |
| `make flow` | bench flow alone: blu_ctrl through the stock OpenROAD flow on asap7 (flow/, doc/flow.md): clock periods, worst setup and hold slack over the slow and fast corners, routing violations, power at typical, area |
| `make datasheet-figures RUN=… LABEL=…` | every figure the datasheet uses, from a sign-off run folder, into doc/datasheet_figures.csv (and the tuning curves at every corner) |
| `make datasheet` | doc/datasheet.md from doc/datasheet_figures.csv, the netlists, the logic and signoff/pending; `make test` checks that it regenerates the committed file exactly |
| `make seqplot`, `make layoutplot GDS=…` | the model's lock sequence from reset at typical; the routed logic's layout from bench flow's GDS (through $PYTHON_EXE's klayout) |
| `make blocks` | the block decks (dead-zone windows R1, start-up R10, divider, pump, detector, bias), then the vco bench |
| `make vco` | the oscillator bench (with vmid beside the control window) |
| `make wireload2x` | every bench again with the wire load doubled, margins before and after, into doc/wireload2x.md (outside CI) |
| `make crossings` | the vco bench and the block decks at the crossings of the ranges, into doc/crossings.md (outside CI) |
| `make test` | the short tests with known answers (meas/, model/, the noise model, the benches' gates, buffer, window, sweeps) |
| `make searchstep` | one band-search step on transistors: the divider's count against the model's (S1), vctl against vmid (R6); by hand (doc/logic.md) |
| `make behav-loop`, `make swaps` | the loop on behav/, and the behavioural-to-transistor swap (doc/swaps.md) |
| `make stepcheck`, `make plots`, `make pnplot` | the 1/2/4 ps step comparison (doc/stepcheck.md); the PNG plots in doc/; the phase noise by source at typical |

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
| flow/ | bench flow: the OpenROAD script, the flow settings, the SDC, the power step (doc/flow.md) |
| tb/ | the logic's benches: Verilator around the model, the Icarus reset test, coverage |
| model/ | the event-driven C++ loop model around the Verilated blu_ctrl, its tests and review cases |
| benches/ | the command benches (vco, model, agree, loop), the block tables, block decks, the control window, plots |
| tests/ | cases/ (block tables, synthetic tables, report excerpts), faults/ (planted-bug patches: two in circuits, one in the logic, one in the flow's constraints) |
| meas/ | blumeas, the C++ measurement tool (raw files, edges, timing error, spur DFT, jitter), with tests |
| signoff/ | the configuration, the locked limits copy, the pending list |
| doc/ | conventions, design failures, the design review (design_review.rst), ring, logic, loop, agree, relock and run-cost notes, plots |
