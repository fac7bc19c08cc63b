Design review: findings and their coverage
==========================================

Every finding of the reviews of the plan: R1-R12 (the plan), S1-S3 (its second reading), F1-F8 (the first
closed loop), G1-G5 (the revised plan), H1-H17 (the calibrating loop), P1-P5 (found in the frequency loop's redesign)
and J1-J8 (the review of the redesigned frequency loop; J3 and J4 so far). Severity: high stops a binding row or the loop, medium costs a
margin or a budget, low is a record. "Result" gives where the finding stands, with the run that shows it;
a pending key is the row under which signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run, and result
   * - R1
     - The sampler settles on a zero just outside the dead zone, balanced by the pump; lock never rises.
     - high
     - Two-phase acquisition (narrow window, pulser off, then wide window, pulser on); wide window between
       T_vco/2 + 50 ps and 1.5 T_vco; ports pulser en and dzd narrow.
     - dzd deck benches/dzd_windows.sp (both windows, ``make blocks``); the model's divider-delay sweep
       (``make model-cases``). Model case R1 on the committed tables (``make model-cases``, 2026-12-20): every N and 8 delays over a VCO period end with no pump activity, lock high and |e| <= t_dz - 50 ps, least margin 12.4 ps (tt). Met in the model. The transistor loop at ss that looked like this case (the pump firing at every comparison, clean-clone sign-off of commit ca80cc1) was not it: the bench released pfd_rst in ref's low phase, where the PFD fired a false up pulse at 105 C, and the idle pump leaked 0.36 uA into the filter (doc/loop.md). With pfd_rst released after ref's edge as the logic does and sram pump switches, bench loop in the clean-clone sign-off of commit e57c0ea reads tie_pp_ps 1.63 / 1.36 / 11.5 ps at tt / ss / ff with no pump pulse in the window at ss. The PFD and the reference divide-by-2 still misbehave if pfd_rst is ever released while ref is low; the logic releases it only from ref-domain flops (doc/failures.md).
   * - R2
     - A 20 MHz crossover gives a 33 MHz closed-loop bandwidth; a typical trim table cannot follow the corners.
     - high
     - Crossover near 14 MHz, f_z <= f_c/6, pw = 3-4 nominal; trim indexed by the band's offset from the
       band typical silicon picks for N (rtl/blu_trim.svh, from model/trimgen).
     - vco bench prints K_v per band and its spread; model bw_mhz and peaking_db at every corner and N.
       bw_mhz 17.0-23.4 and peaking_db 0.80-1.32 at every corner and N after trim (model/blumodel on tests/cases/tables, 2026-12-20). After the search repair (H4) and vmid in the window (H16), with the trim table made again (trim_misses 0): bw_mhz 15.3-22.9 and peaking_db 0.75-1.41 (model/blumodel on tests/cases/tables, commit 240db8e). K_v spread 4.6-13.7 % (vco bench): over the 10 % aim at ss 0 C and ff 0 C (pending block-kv-spread).
   * - R3
     - Without a shunt capacitor the pulse kicks leave the control window; a model fed by charge into a
       fixed vctl disagrees with transistors.
     - high
     - Cp = Cz/50 on vctl; the ring measured from 0 to vdd; the pump's current against vctl; the detector's
       charge into the real filter.
     - blocks/lpf.sp; the model bench's tables (ring.csv 0..vdd, pump.csv, detector.csv); bench agree.
       Built. The detector's table gained phase points where a step lands and a second curve at another vctl, which the model interpolates (doc/agree.md). Bench agree in the clean-clone sign-off of commit ff359e9, with the ring started from its snapshot: step_error_pct 2.5 at tt, 8.0 at ff, 28.8 at ss (best 22.7 at ss, attempt 7; attempts 0 and 7-10 recorded, doc/agree.md). Unmet at ss then: the model carried no idle pump leakage. After the frequency loop's redesign (the steered pump's idle leak cut over 60-fold and carried, the detector's curves at the loop's band for every code; H12): 2.5 at tt, 2.6 at ss, 5.0 at ff (``.ci/run`` in a clean clone of commit 18014a4, 2026-12-21). Met.
   * - R4
     - Relock after a 1 % step takes 250-500 ns.
     - high
     - Window tracking T_vco; the FLL sized in the model first (S2, G2).
     - model relock_ns at +-1 % for N = 16..20 at every corner. Unmet: relock_ns 226 ns at tt, 491 at ss, 214 at ff (doc/relock.md, three attempts). With each side's measured dead-zone flag (H9), the worse of either comparison edge (H15), the search repair (H4) and vmid in the window (H16): 218 ns at tt, 178 at ss, 206 at ff (model/blumodel on tests/cases/tables, commit 240db8e, doc/relock.md). After the frequency loop's redesign (rdiv2's replica delay, H10; the steered pump sized on its charge against lead, H11): at most 178 ns at tt, 182 at ss, 174 at ff (model/blumodel on tests/cases/tables, commit 8c3c179, doc/relock.md). Met.
   * - R5
     - False lock: wide-quiet counts raise lock while the sampler slips.
     - high
     - Lock qualified in the narrow window (16 narrow-quiet cycles, 8 on relock), then 8 wide-quiet cycles.
     - logic bench case "forced 0.3 % residual"; model case R5. Logic bench and model case R5 pass at every corner: lock never rises with a forced +-0.3 % residual (tb/logic.py; ``make model-cases``, 2026-12-20). Met.
   * - R6
     - The band search reads a stale count and the PFD pumps during the search.
     - high
     - Divider frozen at the 16th edge, compared three cycles later; pfd_rst during hold and search.
     - logic bench cases at target +-0.3 % and +-1 % from a band boundary; transistor check of vctl during a
       search step. Logic bench search cases at +-0.3 % and +-1 % pass at every corner; the transistor search step (benches/searchstep.py, by hand at tt, ss and ff on the blocks of commit ab945bf, 2026-12-20; doc/logic.md) holds vctl within 0.006 / 1.21 / 0.010 mV of vmid. Met.
   * - R7
     - Bands spanning 1.3 steps leave 0.15 step at the range ends; a warm-up after lock leaves the band.
     - high
     - Ring covers 3.9-5.1 GHz at every corner and both temperature ends; relock tries the neighbouring band
       in the pump's direction.
     - vco rows at both temperatures; model case cold lock then warm-up. vco rows met at every corner and both temperatures (fmin 2.16-3.65 GHz, fmax 5.34-12.0 GHz, overlap 104-347 %, doc/ring.md); the warm-up case keeps the band with no outage at every corner; the logic bench's neighbour-band cases pass. The datasheet reports the outage from that case on the sign-off run's own tables (make datasheet-figures): 0 ns, no lock drop, no band change at tt, ss and ff for N = 16 and 20 (the tables of the clean-clone sign-off of commit 7711c63). Met.
   * - R8
     - The planned benches cost far more than CI's time.
     - medium
     - Loop started from the model's locked state; agree in its own bench; time step from a recorded
       1/2/4 ps comparison.
     - every bench prints runtime_s; doc/stepcheck.md; the sign-off's wall time and core-minutes.
       Every bench prints runtime_s; doc/stepcheck.md (2 ps within 3.7 ps of 1 ps over 20 ns, 4 ps stops). The whole deck runs 7.7-9.1 s/ns against 6 (pending run-cost-deck).
   * - R9
     - A stopped reference freezes lock high; one missing edge flips ref/2; clearing act races its setting.
     - high
     - Watchdog in the divider's domain; flags cleared away from the PFD's edges; recovery through RELOCK.
     - logic bench cases stopped reference and missing edge; model case R9. Logic bench: stopped reference and missing edge pass at every corner; model case R9: recovery 156-464 ns after a missing edge. Met.
   * - R10
     - Start-up: vmid collapsed in reset; the search ran on a moving vctl.
     - high
     - Bias on from power-up; hold ties the Rz-Cz junction to vmid.
     - start-up deck benches/startup.sp (``make blocks``). Passed at tt on 2026-12-20 before the tap-inverter change; not rerun since, nor at ss and ff.
   * - R11
     - The FLL's comparison at f_ref/2 puts spurs at 125 MHz that a spur at f_ref never sees.
     - medium
     - A second spur figure at f_ref/2.
     - row half_ref_spur, bench loop at every corner. Met at every corner: spur at f_ref/2 -61.5 / -39.5 / -50.6 dBc at tt / ss / ff (bench loop, clean-clone sign-off of commit ca80cc1, 2026-12-20).
   * - R12
     - The power row leaves out the logic.
     - low
     - The flow reports the logic's power; goal ip_power_mw.
     - stretch row logic_power (flow.power_mw) and goal ip_power_mw. Bench flow (flow/, doc/flow.md) in the clean-clone sign-off of commit 7711c63: the routed blu_ctrl draws 0.275 mW at typical with the clocks of lock, so ip_power_mw is 0.882 + 0.275 = 1.157 mW against 15 mW. Met.
   * - S1
     - The band search miscounts by one: 64 ns holds 8 divider edges for bands up to 12.5 % slow.
     - high
     - The expected count comes from the divider's measured first-rise time (CNT_EXP in rtl/blu_trim.svh).
     - benches/fll_divider.sp (first rise at every corner); logic bench; model case S1. Model case S1: the logic's count equals the divider's rises at every step; the chosen band is the lowest fast enough at every N at tt and ss, one band fast at ff N = 17 (listed miss of ``make model-cases``). The transistor search step (benches/searchstep.py, same runs) counts 8 / 7 / 8 divider rises at tt / ss / ff, equal to the model's count from the tables, with the first rise 3-6 ps before the model's.
   * - S2
     - The frequency loop is about three times too slow for the 200 ns relock.
     - high
     - I_v Rz K_v >= 2e9 1/s, then a junction pump of about 3 I_v (cp's second output into the Rz-Cz
       junction).
     - model case S2 prints the decay rate beside relock_ns. Pump at 76-80 uA into vctl and 5.14 times that into the junction after its switches became sram devices (I_v Rz K_v >= 2e9 1/s at every corner); the decay rate is 58-67 per us (``make model-cases`` on the tables of commit 68fe5fd), but relock still misses (R4).
   * - S3
     - A band chosen at one temperature need not hold lock over 0-105 C.
     - high
     - Each band spans half a step plus its drift on both sides of its middle.
     - the vco bench with each band held at 0 and 105 C (doc/ring.md). Each band held at 0 and 105 C: worst margin +2.0 % of f in the bands reaching 3.96-5.05 GHz; band 15 at ff misses by 0.33 % at 10.5-10.9 GHz, outside the loop's range; +-5 % supply not covered (pending s3-band-drift-margin).
   * - F1
     - The ring misses 4.0-5.0 GHz at ss 105 C and ff 0 C; the loop cannot lock there.
     - high
     - Architecture section 4: the bank and tail sized for the worst ratio and hardest temperature.
     - vco rows at every corner and both temperatures; lock_corners and the spurs. vco rows met at all six corner-temperature points (doc/ring.md). Bench loop (clean-clone sign-off of commit e57c0ea): tie_pp_ps 1.63 / 1.36 / 11.5 ps at tt / ss / ff, spur_dbc -49.3 / -44.9 / -54.4 dBc, spur_half_dbc -61.1 / -68.7 / -49.6 dBc. Met.
   * - F2
     - The loop bench started on the lock point and read 8.04 ps with the pulser disabled: the row passed
       with no phase loop.
     - high
     - The loop bench starts with the ring 5e-4 fast and the reference 25 ps off its lock point.
     - bench loop at every corner; the pulser-disabled run (doc/loop.md). The pulser-disabled run reads tie_pp_ps 40.3 and fails the row; the enabled run of the same commit meets it at 4.2 ps (doc/loop.md). The band and pw now come from a lean run of the model's search at the corner (``blumodel --search N``), and the deck starts from a snapshot of the settled ring: tie_pp_ps 1.101 / 1.473 / 13.780 ps at tt / ss / ff by hand (doc/loop.md, 2026-12-21). Met.
   * - F3
     - 26 ring devices at l=40n, which ASAP7 cannot draw.
     - medium
     - Stacks of l=20n gates.
     - blocks/ring.sp; vco bench after the change. Every ring device at l=20n (56 transistors). Met.
   * - F4
     - The plan's benches reach about 250 core-minutes.
     - medium
     - Budgets of architecture section 9; pulser <= 60 transistors; faults on short benches.
     - runtime_s of every bench; the sign-off's wall time and core-minutes. Pulser 48 transistors (was 172); over the run-time budget still (pending run-cost-deck).
   * - F5
     - The reference was an ideal source on the sampler's clock.
     - medium
     - Two kit inverters between the bench's source and ref.
     - loop, agree and detector decks. The reference goes through two tap-load inverters in the loop, agree, detector and table decks. Met.
   * - F6
     - The pending list and the review table named the project's work items.
     - low
     - Project files name the missing part and what it waits for.
     - reading signoff/pending and this table. signoff/pending and this table name parts and what they wait for. Met.
   * - F7
     - The vco bench ran two ngspice at once inside a signoff bench.
     - medium
     - A bench run by signoff runs one ngspice at a time.
     - runtime_s of the vco and loop benches. vco, model, loop and agree run one ngspice at a time. Met.
   * - F8
     - The review table had no severity column and lived elsewhere.
     - low
     - This table.
     - reading this table. Done.
   * - G1
     - The first revision sized the bank from the best ss ratio and no drift.
     - high
     - Each end sized at its worst ratio and hardest temperature; the vco bench prints both typical targets.
     - vco rows at every corner and both temperatures. Band 0's bottom 2.16 GHz at tt 0 C (target 2.57), band 15's top 7.82 GHz at tt 105 C (target 7.85) with a starving current that cancels most of the drift; ss still reaches 5.34 GHz. Met in the rows.
   * - G2
     - A junction pump alone cannot speed the FLL; relock 440-640 ns.
     - high
     - I_v Rz K_v >= 2e9 1/s first, then the junction pump.
     - model case S2 at N = 16 and 20, both signs, every corner. As S2: the decay is fast enough, the relock row is not met.
   * - G3
     - The loop and agree decks at 10 s per simulated ns cost 152 core-minutes.
     - medium
     - The deck at <= 6 s per simulated ns; the sign-off within 220 core-minutes and 35 minutes on 8 cores.
     - runtime_s of every bench; the whole sign-off's wall time. Clean-clone sign-off of commit ff359e9: 61.5 min and 271.2 core-minutes, spec benches 44 min on 8 cores, bench agree 36-39 min a corner, the deck 7.5-8.1 s/ns in bench loop. Before it, commit 86be663: spec benches 52 min, the deck at about 9.3 s/ns, bench agree 41-43 min a corner; the block tables cut from 668 to 544 s at tt after the second detector curve came in (doc/cost.md). The deck's cost is its 444 devices' evaluation (11.8 us each, 3.3 iterations a point, 515 points a ns; no solver option moves it by more than 5 %, doc/cost.md, "The whole deck"): 6 s/ns under the sign-off's load needs about 290 devices. Unmet (pending run-cost-deck).
   * - G4
     - A tail sized for step plus drift triples K_v, and the bandwidth with it.
     - high
     - The gm cell's transconductance cut by the K_v ratio through its mirror ratio.
     - model bw_mhz and peaking_db at every corner and N. gm cut 3x through fo = 4; K_d on the ring 0.26 uA/rad at pw = 3 at tt (0.20 ss, 0.41 ff); bandwidth 17-23 MHz after trim at every corner. Met.
   * - G5
     - The divider's domain leaves reset on its own stopped clock; the first search step reads 6 for 8.
     - high
     - The divider runs for the last 8 cycles of BIAS with pfd_rst and hold asserted.
     - logic bench case "the same band counted twice from reset"; lock_us at N = 16..20. Logic bench case: the same band counted twice from reset gives equal counts at every corner; lock_us 0.69-0.94 us at every corner and N. Met.
   * - H1
     - Bench loop went on with a progress line when its start missed its tolerance after the corrections, and start_fast_ppm was the lean deck's; agree's 2e-5 start was unchecked.
     - high
     - A start outside its tolerance after the corrections fails the bench in loop and agree; bench loop measures its start on the whole deck and prints the residual (start_fast_ppm, start_offset_ps and their errors).
     - benches/tests/run_tests.py cases "H1" (6 cases, ``make test``): pass, and each fails with its gate removed on a copy. The pulser-disabled run at tt (``python3 benches/loop.py --corner tt --pul-off``, commit 6492d28, 2026-12-21, doc/loop.md): start 504.9 ppm and 25.00 ps, inside the gate, and tie_pp_ps 50.73, failing lock_typical as it must. It also showed the fault itself: the lean deck read 477 ppm where the whole deck ran 273 ppm fast. With the whole deck's start, bench loop at tt reads tie_pp_ps 6.0 (``make loop``, commit ff2b3b0), and 13.5 / 3.5 / 20.9 ps at tt / ss / ff in the clean-clone sign-off of commit ea333e1 after the search repair and vmid's move (band 11, pw 2 at tt; ff pending under H17). Met.
   * - H2
     - A deck that stopped with timestep too small was run again with Gear and its figures signed.
     - high
     - No fallback: a deck that stops fails its bench; the Gear rerun is gone from loop and agree.
     - benches/tests/run_tests.py cases "H2" (a deck that aborts, one that ends short, a stopped deck runs once, loop and agree fail): pass. Met.
   * - H3
     - Bench loop ran on when the model's search set the calibration-failure flag or no band reached N f_ref.
     - high
     - Either fails the bench: search_cal_fail read as blumodel prints it, and the bench's own secant must reach N f_ref inside the control window.
     - benches/tests/run_tests.py cases "H3" (an unreachable lean table on the real blumodel, the flag from a stand-in blumodel, the reach gate, a clean search): pass. Met.
   * - H4
     - The search's threshold sat 3-5.5 % above the target (a 15-cycle window against a count for 16): band 15 at 1.00-1.02 times the target was a calibration failure.
     - high
     - A fixed 16-cycle window, the one the expected count is for; the last step goes to TRIM; cal_fail only from an end band whose pump persists in acquisition. The kept band then sits up to about 4 % slow at vmid, which needed vmid inside the window (H16).
     - tb/logic_tb.cpp cases "end band N=20 and N=16" (band 15 at vmid 1 % above the target, band 0 at 1 % below): lock, no flag, at every corner (``signoff sim ... logic``, commit dabfc9c: bench_failures 0). The search fault tests/faults/logic-search-compare.patch still gives 84 failures. Met.
   * - H5
     - The false-lock checks passed with lock qualification disabled (NQ = WQ = 1).
     - high
     - The R5 cases force the band with long persistence and time-outs and require ACQUIRE_F or RELOCK_F entered, FAIL never, lock never.
     - tb/logic_tb.cpp R5 cases (6 a corner): pass. On a copy with tests/faults/logic-lock-counts-one.patch (NQ_ACQ = NQ_REL = WQ = 1, commit 6d9dde3, 2026-12-21): 110 failures of 219, 12 of the 18 R5 cases printing "lock ROSE" (doc/logic.md). Met.
   * - H6
     - A stopped reference dropped lock 6.5 divider periods after its last edge; the bench allowed 7.
     - medium
     - The watchdog samples the reference's count on the divider's falling edge and trips on two unchanged samples: 2.5-3.5 periods.
     - tb/logic_tb.cpp "R9 stopped reference" with limit 4 periods, both phases: 2.51-3.03 periods on the committed tables; one missing edge never trips it. Met.
   * - H7
     - The search points at the target +-0.3 % and +-1 % decided nothing, and ran at N = 16 and 20 only.
     - medium
     - Points at the count's threshold +-0.3 % and +-1 % for every N.
     - tb/logic_tb.cpp "search N=16..20" (60 cases a table set): pass. Met.
   * - H8
     - After a reference loss the divider restarted at once and the PFD ten cycles later.
     - medium
     - Once the watchdog's handshake ends, ALIGN holds div_rst one cycle and releases the divider and the PFD together.
     - tb/logic_tb.cpp "R9 restart after the reference returns": the divided phase at the PFD's release is 0 ring cycles at start-up and after a loss (161-168 with the old logic). Met.
   * - H9
     - The model's dz_flag_min_s defaulted to 0 and no bench measured it; a default decided a binding row.
     - high
     - Every table key the model reads is required (dz_flag_min_s, t_inv_s, hold_ohm and detector2.csv had defaults); the dead-zone ladder measures each side's narrow window and the shortest passed pulse that sets each flag, in 0.5 ps steps. The flag gate that would keep a pulse under about 2 ps from setting the flag is a dzd change of the frequency loop's redesign (H14).
     - model/tests/run_tests.cpp (``make test``): each of 16 blocks.csv keys removed in turn fails naming it, a missing detector2.csv fails, blumodel without dz_flag_min_dn_s exits 1; each side's window and flag minimum checked, sides swapped. The flag's set is now gated by a delayed copy of the passed pulse (blocks/dzd.sp): the dead-zone deck at the comparison rate (benches/dzd_deadzone.sp, doc/deadzone.md, commit 8bb4f80) gives the shortest passed pulse that sets a flag 3.01 / 2.55 ps at tt, 4.47 / 3.73 at ss, 2.48 / 2.47 at ff (up / dn; 0.99 / 1.49 ps before the gate at tt); tests/test_dzd_deadzone.py in ``make test``. Met.
   * - H10
     - The narrow window's centre sits 45-50 ps (1.3-1.6 rad) from the sampler's lock point, so capture starts with the detector saturated: relock 214 ns at tt, 226 ns at ff.
     - high
     - A reference divide-by-2 whose output stage replicates the divider's last stage and its load.
     - benches/centre.py (``make centre``, commit 8e62b9d, doc/rdiv2.md): the centre's offset -10.7 to +15.0 ps over 4.0 and 5.0 GHz at tt, ss, ff, within T_vco/8 (at most 0.48 of it, ff at 4 GHz); 44.9-50.3 ps before. relock_ns worst 141.4 / 157.6 / 165.7 ns at tt / ss / ff (``signoff run --only spec`` on commit 1589912, 2026-12-21, doc/rdiv2.md). Met.
   * - H11
     - The pump enters the model as DC current times width; a 50 ps pulse moves vctl 4.0 mV where that gives 1.6 mV, so the FLL runs near a gain of 2.5. Measured here: the rail-switched pump moved nothing under about 35 ps at its input and kept draining its stacks' inner nodes into vctl for 30 ns after a pulse.
     - high
     - The charge per passed pulse from transient runs into vctl and the junction; the pump's inner nodes stop dumping charge; the FLL's gain sized again.
     - The pump steers each mirror's current at its drain into its output or a dummy held at z by a buffer (blocks/cp.sp), so its inner nodes never move: charge 0.93-1.29 of I·W from the first passing width, no carry-over into later comparisons (benches/cp_charge.sp, doc/pump.md). The model's pump table is the charge through pfd, dzd and cp against the lead beyond each side's narrow window (benches/cp_lead.sp, pumpq.csv; bench model makes it at every corner), delivered as the DC current while the pulse lasts and the rest as it ends. model/tests/run_tests.cpp "one pulse against the pump deck at tt" (``make test``): the model against benches/cp_step.sp at passed pulses of 5, 20 and 120 ps, within 10 % (tests/cases/pumpstep, mv = 3). The FLL's gain sized again on these tables: mz 18 -> 4, mv 3.5 -> 3 (doc/relock.md); relock_ns at most 178 / 182 / 174 ns at tt / ss / ff (model/blumodel on tests/cases/tables, commit 8c3c179). Met.
   * - H12
     - Agreement at ss misses: the idle pump's 24 nA into the junction is not carried, the detector curves come from another band and pw 4's is pw 3's scaled.
     - high
     - Cut the idle leak five-fold (static offset <= 0.025 rad at ss, 105 C), carry the off currents, detector curves at the band and every code.
     - Idle leak into z at ss, 105 C: 22.6-23.8 nA before, -0.35 to +0.19 nA with the steered pump (benches/cp_charge.py, doc/pump.md), static offset estimate <= 0.0002 rad; the idle currents are measured (pumpidle.csv) and carried by the model. Detector curves at the loop's band and N, every code measured, none scaled (benches/det_curve.sp; doc/detector.md; the replay against the running ring within 5 %). Bench agree (``.ci/run`` in a clean clone of commit 18014a4, 2026-12-21, SIGNOFF PASS): step_error_pct 2.5 / 2.6 / 5.0 at tt / ss / ff (31.6 % at ss before, branch of commit 1589912). Met.
   * - H13
     - The TSPC reference divide-by-2 floats while ref is low and the PFD's edge catcher is dynamic: a reset released in ref's low phase gives a 200 ps false up pulse (+94 mV on vctl); late div_out in acquisition can do the same.
     - high
     - A static master-slave reference divide-by-2 carrying H10's replica delay.
     - benches/pfd_h13.sp (``make h13``, commit 8e62b9d, doc/rdiv2.md): the reset released 0.1 ns into and halfway through ref's low phase, and a late div_out, at ss 105 C, tt and ff: no pulse above vdd/2 from rdiv2's lane (gate 2 ps); the TSPC lane beside it gives 533-1168 ps. benches/tests/h13_test.py in ``make test``. Met.
   * - H14
     - The dead-zone table comes from ideal inputs, an ideal bias, comparisons every 0.8 ns, the up side only and 15 ps steps; the window is a fixed RC.
     - medium
     - Inputs through the reference driver, bias from the bias block, comparisons at 125 MHz, both sides, finer steps; the window against T_vco/2 + 50 ps.
     - benches/dzd_deadzone.sp with benches/dzd_deadzone.py (``make dzd``, commit 8bb4f80, doc/deadzone.md): inputs through the reference driver, ib_cp from the bias block, 125 MHz comparisons, both sides, 0.5 ps (narrow) and 1 ps (wide) steps: narrow 11.50 / 10.55 ps at tt, 14.52 / 13.08 at ss, 9.52 / 8.58 at ff; wide 215.2-217.9 ps, inside T_vco/2 + 50 ps .. 1.5 T_vco for every N (least margins 40.2 and 82.1 ps). The window is fixed, not tracking T_vco (a tracking replica would cost about 170 devices); bench model takes every dz_* key from this deck. Met.
   * - H15
     - lock_us and relock_ns came from a settle measurement with no known-answer test, and relock was stepped at one point of the comparison cycle.
     - medium
     - Known-answer records at and beyond the tolerance; relock_ns the worse of a step where the reference divide-by-2 rises and one a reference period later.
     - model/tests/run_tests.cpp: records at 0.95, 1.05 and 2 times the tolerance settle at 100 ns, 300 ns and never; a non-zero final value, a later start, lock dropping; the worst of two in both orders with inf and nan; each step on its edge. Six planted changes to a copy were each caught. Met; relock itself stands at what it measures (R4).
   * - H16
     - At ss vmid (0.4125 V) sat above the control window's top (0.385 V); after H4's threshold repair the bands kept at vmid's edge locked where K_v is small and the bandwidth missed (25.7 MHz at tt N = 19, 11.2 MHz at ff N = 19).
     - high
     - vmid = 0.44 vdd through a PMOS-input amplifier and the same follower (blocks/bias.sp); the vco bench prints vmid_v and vmid_pos beside the window.
     - vco bench at tt, ss, ff (``signoff sim ... vco``, commit a616424, 2026-12-21): vmid_pos 0.42-0.53 at every corner and both temperatures; benches/window_test.py in ``make test``. The model on the tables made again from the merged blocks (tests/cases/tables, commit 4483798): bw_mhz 15.3-22.9, peaking_db at most 1.41, trim_misses 0. Met.
   * - H17
     - At ff the loop opens its window at -9.3 ps and settles only by 120 ns (tie_pp 13.8 ps).
     - medium
     - Find the cause with the model and a lean deck, then give the shortest code enough large-signal charge to pull 0.6 rad in within 30 ns.
     - Cause: the gm cell's input pair saturates at +-79 mV of held input at ff (90 mV at tt), so the charge stops rising about 0.1 rad from lock at every code (model case H17 and benches/gm_range.sp, doc/loop.md). Fix: a degenerated boost pair whose current reaches the output only beyond 1.25 times its balanced current (blocks/gmcell.sp); range 184-193 mV, gm at zero input and the control window unchanged. Model case H17 (``make -C model pullin``, 30 ns gate) on tests/cases/tables of commit 8c3c179: tt and ss pull 0.6 rad in within 16-24 ns both signs; ff within 16-20 ns from +0.6 rad at every N and from -0.6 rad at N = 17-20, but 60 ns from -0.6 rad at N = 16 (it crosses zero by about 28 ns, then overshoots past +0.1 rad and decays with the loop zero's time constant): a listed miss (pending h17-pullin-ff). Bench loop from the specification's start (``signoff run --only spec`` on commit 8c3c179, 2026-12-21): tie_pp_ps 3.536 / 3.520 / 2.053 at tt / ss / ff (20.8 ps at ff before the boost pair). At ff, where the trim now gives pw 2, the error is 1.8 ps from its final value when the window opens and within 1 ps from 61 ns on (tie.txt of that run; 0.584 ps, within 1 ps throughout, on commit 799f30e with pw 3). Partly met: lock_corners holds with 18 ps to spare; the 1 ps at the window's start and the -0.6 rad case at ff, N = 16 stay listed (pending h17-pullin-ff).

Found in the frequency loop's redesign
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - finding and failing case
     - severity
     - fix, or the reason for none
     - test or run, result
   * - P1
     - The pump's charge rises 5 fC within half a picosecond past the narrow window's edge (the pump's input already carries about a 10 ps pulse once the dzd passes anything), about ten times I·W's slope there; with the old junction share (mz = 18) the FLL limit-cycles about the window and never relocks at some N at ss and ff.
     - high
     - The table is the charge against the lead through pfd, dzd and cp (benches/cp_lead.sp), and the junction share cut to mz = 4, mv to 3. The margin stays narrow: the relock scan finds no plateau wider than about +-10 % of either current (doc/relock.md); a pulse at the pump that grows from zero with the lead would widen it and is not built.
     - model/tests/pumpscan.py on tests/cases/tables (commit 8c3c179): worst relock 178 / 182 / 174 ns at tt / ss / ff at mv = 3, mz = 4, and 190 / 182 / 202 ns over the scan's points within +-10 % of either current (10 % less I_v misses at ff by 2 ns; doc/relock.md). Met at the design point; margin recorded.
   * - P2
     - On the dn side adn sets 0.5-1.4 ps of lead before the pump moves any charge (review H9's parking hazard): tt from 2.55 ps, charge from 3.45 ps.
     - medium
     - None: in the model the band does not stall the loop (relock unchanged with dz_flag_min_dn_s raised past it, doc/pump.md).
     - pumpscan.py on copies of the tables with the dn flag minimum raised (commit 90b147e): worst relock 173.7 / 173.7 / 177.8 ns, as on the tables. Recorded.
   * - P3
     - The committed ss detector K_d was ten times too large: it came from two points 0.00042 rad apart; bench agree's start check divides by it.
     - high
     - K_d from points at least 0.02 rad apart (benches/characterise.py); the step fails otherwise.
     - benches/tests/det_curve_test.py (``make test``); ss tables of commit 799f30e: kd_c_per_rad_pw3 about -0.69 fC/rad. Met.
   * - P4
     - The dead-zone deck stopped on trap ("timestep too small") where the wide window's RC node crosses the squaring inverter in a 45-90 ps step; it had run Gear, whose 200 ps step read the wide windows 0.9-1.2 ps short.
     - low
     - Trap with a step-mark source in the wide chains (a corner every 20 ps where the node can cross); the smallest deck that stops is kept as tests/cases/trapstop/inverter_ramp.sp.
     - tests/test_dzd_deadzone.py (``make test``, the deck runs trap with no eased tolerance); the dead-zone deck at tt, ss, ff (commit 27dbe57, doc/deadzone.md): narrow windows and flag minimums as Gear's within 0.19 ps. Met.
   * - P5
     - The steered pump draws its units all the time: 0.40 mW at tt with mv = 3.5, mz = 18, over architecture section 3's 0.3 mW for pfd, dzd, pump and reference divide-by-2.
     - medium
     - mz = 4 and mv = 3 bring it to about 11.5 units (about 0.19 mW).
     - Bench loop's power by block (``signoff run --only spec`` on commit 799f30e): cp 0.180 mW at tt (0.176 at ss, 0.220 at ff); with rdiv2, pfd and dzd 0.181 mW at tt, within the 0.3 mW. Met.
   * - P6
     - Tables said to read K_d 11-27 % low against held 4 ns cycles (ff, 0 C, 0.665 V).
     - low
     - Not reproduced (within 0.5 %); held check added.
     - Rows bandwidth_fast_cold, peaking_fast_cold: met.
   * - P7
     - Relock over 200 ns at 105 C: 217.8 ns at ff, 0.735 V; 202.0 ns at tt, 0.665 V.
     - low
     - Narrow count's edge event; the divider's swallow holds f statically.
     - Row relock_hot: 157.6-178.2 ns, but 205.9 ns at tt 0.665 V (pending).

Found in the review of the redesigned frequency loop
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - finding and failing case
     - severity
     - fix, or the reason for none
     - test or run, result
   * - J3
     - A trim scored at three corners misses between them: ss devices, 0 C read 26.7 / 33.0 MHz.
     - high
     - Detector per band; offsets -4..+5; trimgen scores 14 points.
     - Row bandwidth_slow_cold: 17.9-21.4 MHz (signoff sim, 2026-12-23); trimgen: 15.1-23.3 MHz.
   * - J4
     - The sign-off took 99.3 min alone on 8 cores (clean-clone run of commit 18014a4); on a slower machine of the same kind (the whole-loop deck at 10.5 s/ns) bench loop ran past its 40-minute limit at tt and ff. Bench agree at ff waited for bench model at tt; bench model's tables cost 2.5 times their earlier 8-9 minutes; bench agree made every table again; the gm cell's fault runs bench model at three corners on two cores.
     - high
     - The agreement row first in the locked limits; bench agree's own tables (only what its locked step uses, read by ``blumodel --lean``); bench model's detector at the trim's codes, the pump charge deck on trap, the dead-zone ladders ending at the window's edge, the divider on replayed taps; bench buffer's and bench flow's decks cut; each bench's time limit set for the slower machine.
     - ``.ci/run`` in a clean clone of commit 359133c (2026-12-22, alone on the machine, whole-loop deck at 8.85-10.0 s/ns): SIGNOFF PASS in 77.9 min and 387.7 core-minutes. Then bench model's decks a fifth shorter (rdiv2's clock chain as ref's load, operating points solved once, shorter ISF kicks), the whole-loop benches' preparation shorter (the snapshot decks aim vctl, the search's divider on replayed taps, shorter checks), bench flow with 20 % of M2 for the global route and two detailed-router threads: ``.ci/run`` in a clean clone of commit 1a18e00 (2026-12-22, alone, on a machine running the deck at 4.2-4.4 s/ns) in 34.2 min and 170.5 core-minutes, SIGNOFF OPEN with the relock row pending; ``make loop CORNER=tt`` from a fresh clone in 13.7 min (doc/cost.md, "The sign-off run of commit 1a18e00"). Met on that machine; the slower machine's time is not shown (pending run-cost-deck).
