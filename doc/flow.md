# The logic's OpenROAD flow

blu_ctrl goes through the stock OpenROAD-flow-scripts on asap7 from $FLOW_HOME, driven by one short script,
flow/flow.py (bench flow). The repository holds only the design's own inputs: flow/config.mk (sources,
corners, floorplan, router settings), flow/blu_ctrl.sdc (constraints), flow/route.tcl (the detailed router's
threads) and flow/power.tcl (the power step). The script runs `make finish` (the GDS for `make layoutplot` among its steps) with WORK_HOME in a folder outside the
sources ($SIGNOFF_DIR/orfs under signoff), then `make run` with flow/power.tcl, and reads its figures from OpenROAD's reports; a report or section that is
missing or cannot be read fails the bench (tests/flow_test.py, in `make test`). It writes each step's wall
and CPU time, with the detailed router's pin access and passes, to stages.txt in its folder.

| figure | read from |
|---|---|
| ref_period_ns, div_period_ns | the clocks of the final SDC that OpenROAD writes (results/.../6_final.sdc) |
| setup_slack_ns | section `finish report_worst_slack` of reports/.../6_finish.rpt, checked against the worst path of `finish report_checks -path_delay max` |
| hold_slack_ns | the worst path of section `finish report_checks -path_delay min` (one path a group, at its worst corner) |
| drc_violations | the last `Number of violations` of detailed routing (logs/.../5_2_route.log), checked against the violations listed in reports/.../5_route_drc.rpt |
| power_mw | `report_power` Total in the power step's log (logs/.../7_power_typ.log) |
| area_um2, util_pct | `report_design_area` in logs/.../6_report.log |
| cells | finish__design__instance__count__stdcell in logs/.../6_report.json (fillers apart) |

## Corners

Synthesis runs at the slow corner (CORNER = WC). Placement, the clock tree, timing repair and the final
reports load two corners, as the flow allows (CORNERS = slow fast): the kit's SS Liberty (0.63 V, 100 °C) and
FF Liberty (0.77 V, 25 °C), with a 5 % derate early and late on cells and nets in the SDC, and a hold and a
setup margin of 20 ps for the repair. The power step loads the TT Liberty (0.70 V) alone. The kit's Liberty
exists only at these three points, so the logic is timed at 100 °C where the analog blocks sign off at
105 °C; the 5 % derate covers more than those 5 °C. The FF SIMPLE library's cells carry a newer library name
(250407) than their SS twins, and OpenSTA warns (STA-1111) that a few XOR, XNOR and half-adder arcs of one
are missing in the other; those arcs are timed at the corner that has them.

## Constraints (flow/blu_ctrl.sdc)

| item | value | reason |
|---|---|---|
| ref_clk | 4.0 ns | the 250 MHz reference |
| div_clk | 2.5 ns | div_out runs at 125 MHz in lock but up to 375 MHz in the band search (band 15 at ff with the control at its top, N = 16: 12.0 GHz / 32) |
| clock uncertainty | 50 ps setup, 20 ps hold | the reference's and the ring's jitter, with room |
| derate | 0.95 early, 1.05 late, cells and nets | the specification's 5 % |
| addr, wdata, we | input delay 0.8 ns max, 0 min, on ref_clk | the register port is synchronous to the reference |
| outputs | output delay 0.8 ns max, 0 min, on ref_clk; 5 fF load | they drive the analog blocks' control inputs and the status pins |
| rst_n, aup, adn | bounded at 1.0 ns, no hold check | asynchronous: rst_n is released through each domain's reset synchroniser, aup and adn through a two-flop synchroniser |
| u_cnt.cnt → ref_clk | bounded at 4.0 ns, no hold check | the search reads the divider's count only while div_rst holds the divider, so it stands still when read |
| ref_clk → u_wd.gray_s | bounded at 1.0 ns, no hold check | the Gray count moves one bit at a time; named at its receiving flops because synthesis merges the count's top bit with its binary twin |
| ref_clk → u_wd.u_sa.s1, u_wd.ref_lost → u_sl.s1 | bounded at 1.0 ns, no hold check | the watchdog's handshake, through two-flop synchronisers |
| u_wd.ref_lost → outputs | bounded at 1.8 ns (1.0 ns on top of the output delay), no hold check | ref_lost drops lock and holds the PFD at the ports as a level, in any phase of the reference |

The first trial named the Gray bus by its sending flops (u_wd.gray_ref). Synthesis had merged gray_ref[3]
into bin_ref[3] (the top bits of a binary and a Gray count are equal), so that bit crossed unbounded and was
timed as a synchronous path between the unrelated clocks (−1.9 ps at its closest edge pair), and the bound on
ref_lost to the status port left it 0.2 ns after the output delay (−108 ps). Both were constraint errors, not
logic errors; the constraints above fix them (doc/failures.md).

## Floorplan and the router's time

| setting (flow/config.mk) | value | reason |
|---|---|---|
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | about 45 % of the core filled after repair; denser or sparser did not shorten routing (below) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | one free site each side of every cell, for the router's pin access |
| MAX_ROUTING_LAYER | M5 | signals on M2-M5; M6 and M7 had carried 12 µm of 8300 |
| FASTROUTE_TCL | flow/fastroute.tcl: M2 at 20 % for global routing | horizontal wires off the pin layer: the detailed router's first pass leaves 473 violations, not 743, and its third pass is short (second round, below) |
| DETAILED_ROUTE_ARGS | the flow's own, with -no_pin_access | the detailed router takes the access points global routing found, instead of searching them again |
| PRE_DETAIL_ROUTE_TCL | flow/route.tcl: two threads | the detailed router alone; it routes the same wires with one thread or two (second round, below) |

Detailed routing took most of the flow: 1015 of 1306 s of CPU in by-hand run 0 below. Three things set it.

- Pin access runs twice, in global routing and again at the start of detailed routing. It searches each
  row's run of abutting cells as one group (1727 groups), which took 86 s and 72 s. One free site beside
  every cell breaks the runs: 21-30 s each.
- The router's first pass leaves 570-750 violations whatever the floorplan, nearly all on M2 at the cells'
  pins: end-of-line keep-out and end-of-line spacing (asap7's M2 rules), shorts, and their rechecks. Any
  violation left makes the next two passes rip up and reroute every net again, so three whole passes of
  4-6 minutes of CPU each are the floor, then short passes on the violations' tiles. The global route is
  not congested (9.6 % of M2-M7 used, no overflow), and neither a denser nor a sparser floorplan changed the
  first pass's count (table). Routing signals on M2-M5 only did not shorten the passes either (runs B and
  F below: 333 and 351 s for the first pass, 299 s each for the second).
- In run 0 the last two violations (M1 spacing between neighbouring pins' access) took a pass of 182 s
  on enlarged tiles. With the free sites runs 5, F and the fault's ended after the first short pass.

The netlist itself is 2978 cells and 2730 nets, with 313 tie cells (the asynchronous-reset flops' unused
set pins), about 130 hold buffers for the 20 ps hold margin, and 50 port buffers.

Trials by hand on 2026-12-22, `python3 flow/flow.py --dir /tmp/flowtime-N` on copies of the working tree
(commit 1db28ef plus the setting named; B and F as named), niced, beside other work (load average 2.5-10 on
8 cores). CPU seconds of the router's parts from its log; the first pass's CPU swings with the load by up to
1.5×:

| run (UTC start) | setting | pin access, global / detailed | first pass: CPU, violations | later passes | flow wall |
|---|---|---|---|---|---|
| 0 (05:37) | as committed before (40 %, 0.60) | 86 / 72 s | 250 s, 638 | 271, 161, 49, 5, 2, 182 s (stubborn tiles) | 1406 s |
| 1 (05:50) | 55 %, 0.65 | 94 / 108 s | 271 s, 739 | stopped | |
| 2 (06:02) | free site each side | 21 / 25 s | 363 s, 656 | stopped | |
| 3 (06:02) | 30 %, 0.45 | 75 / 80 s | 379 s, 630 | stopped | |
| 5 (06:17) | free site each side, M2-M5 | 21 / 25 s | 315 s, 743 | 366, 169, 53 s | 1296 s |
| 6 (06:27) | as 5, with ABC_AREA = 1 | | | stopped after synthesis: 2360 cells against 2307 | |
| B (06:52) | as committed before, beside F | 113 / 126 s | 333 s, 638 | 299, 185, 42, 4, 2, 151 s (stubborn tiles) | 1576 s |
| F (06:52) | committed (6b7a2e3), beside B | 30 / 27 s | 351 s, 743 | 299, 157, 36 s | 1218 s |

Run 4 (free site each side, beside run 5) was stopped in its first pass. Runs 0 and B, and runs 5 and F,
routed the same netlists to the same violation counts: the flow is repeatable, its CPU time is not (run B's
first pass took 333 s where run 0's took 250 s). B and F ran side by side, so they compare; F's flow took
1216 s of CPU in all against 1575 s for B. ABC_AREA, synthesis for area, gave more cells, not fewer.

## Second round: the router's first pass

Trials by hand on 2026-12-22 from 15:03 UTC, niced, beside other work (load average 3-9 on 8 cores). Runs A-K2
are `python3 flow/flow.py --dir /tmp/fc/RUN` on copies of the tree named; G is `make grt` of the flow as it
was, and R0-R2 run the detailed router by hand (`make run` with a script of their own) on G's global route.
CPU seconds from stages.txt and the router's log.

### Why the first pass leaves violations

The router's report after its first pass (R1: `detailed_route -droute_end_iter 0 -output_drc`) lists 743
violations, the count of runs 5 and F of the first round: 267 end-of-line keep-outs (Lef58EolKeepOut, 252
on M2), 41 end-of-line spacings, 77 metal spacings, 48 shorts, 3 cut spacings and 307 rechecks (markers
the router sets on tiles it must visit again). Each violation was matched to the nearest pins of its nets
in the routed database (an odb script by hand). The M2 keep-outs are 83 places (the report lists each
three times: its box and two edges): 63 between two input pins of one cell, 13 between neighbouring cells,
7 on one net. The cells are the kit's complex gates: AO21x1 (A2 and B) 14, AO221x1 13, OA211x2 (B and C)
12, OR3x1 6, then AND3x1, AO32x1, AO222x2 and others.

At each place both pins are reached by a V1 via on the same M2 track. The pins stand 54 nm apart (the
cells' gate pitch) and the via's M2 pad is 28 nm long, so the two pads' ends are 26 nm apart, where the
kit's M2 keep-out (LEF58_EOLKEEPOUT: 31 nm ahead of a line end narrower than 25 nm) asks for 31. The first
pass routes with no cost on violations (the router's fixed schedule, in OpenROAD's detailed router source:
three passes that rip up every net, the first with no marker cost), so it leaves them; the second clears
all but 40 (21 of them keep-outs at seven pin pairs, six of them inside one cell), the third leaves 30, and a pass
on their tiles ends at 0. The rule and the pin pitch are the kit's, in cells the flow does not draw; the
floorplan only decides how crowded M2 is around such pins.

### Passes on the violations' tiles only

When the nets already carry wires, the router turns its first three passes incremental: they route only
nets without wires, and the passes after them work on the violations' tiles. R1 ran the first pass, then
a second `detailed_route` in the same process; R2 read R1's first-pass database in a new process.

| run (UTC start) | what | passes: CPU s, violations after |
|---|---|---|
| G (15:03) | `make grt`, the flow as it was (commit 1bde5de, flow/ as 6b7a2e3) | synthesis to global route 100 s |
| R0 (15:06) | detailed router, limit 1 (two whole passes) | 136 s, 743; 126 s, 40 |
| R1 (15:11) | first pass alone, then a second call in the same process | 121 s, 743; second call: one incremental pass of 78 s that routed nothing and counted 1171, more than the 743 it started from; it stopped there, the first call's pass limit still in force |
| R2 (15:16) | R1's first pass read by a new process | incremental pass 87 s, routed nothing, 437 (743 less the rechecks); stopped in the next |

An incremental pass that routes nothing still sets up and checks every tile: 78-87 s, and three of them
cost more than the two whole passes they would replace (126-134 and 63-71 s in runs A and B). Dropped.

### Where the flow's time goes, and what was cut

| run (UTC start) | setting | detailed routing: pin access; passes, CPU s (violations after) | routing CPU / wall | flow CPU / wall |
|---|---|---|---|---|
| A (15:22) | as committed before (commit 1bde5de) | 11; 134 (743), 128 (40), 63 (30), 17 (0) | 365 / 365 s | 512 / 511 s |
| B (15:26) | A, the router takes global routing's pin access; no GDS merge | -; 125 (743), 131 (40), 71 (30), 22 (0) | 363 / 367 s | 509 / 518 s |
| C (15:31) | B, two router threads | -; 156 (743), 134 (40), 61 (30), 17 (0) | 380 / 212 s | 519 / 350 s |
| D (15:38) | C, M2 offered at 40 % to global routing | -; 124 (516), 134 (29), 31 (8), 5 (0) | 308 / 183 s | 468 / 342 s |
| D1 (15:46) | D, one thread | -; 130 (516), 143 (29), 25 (8), 3 (0) | 315 / 327 s | 486 / 497 s |
| D2 (15:46) | C, M2 at 20 % | -; 119 (473), 140 (13), 18 (2), 3 (0) | 291 / 169 s | 459 / 335 s |
| D3 (15:54) | C, M2 at 10 % | -; 113 (461), 132 (32), 35 (15), 5 (0) | 297 / 158 s | 442 / 303 s |
| D4 (16:12) | commit 0a07f27 (as E), M2 at 30 % | -; 141 (569), 136 (25), 58 (18), 12 (0) | 361 / 193 s | 539 / 369 s |
| D2b (15:56) | D2, one thread | -; 112 (473), 123 (13), 17 (2), 2 (0) | 267 / 267 s | 424 / 424 s |
| E (16:04) | commit 3b5921a (D2's setting, two threads) | -; 112 (473), 126 (13), 26 (2), 3 (0) | 280 / 150 s | 450 / 320 s |
| K1 (15:38) | commit 9d28c4a (C's setting) with the planted fault | -; 132 (571), 149 (53), 77 (9), 6 (0) | 377 / 219 s | 536 / 376 s |
| K2 (16:00) | commit 3b5921a with the planted fault | -; 115 (458), 143 (44), 73 (26), 13 (0) | 357 / 192 s | 504 / 338 s |

- Runs A, B and C wrote the same final DEF, byte for byte (dates apart), and so did D and D1: the router's
  second pin access found what global routing had found, and two threads route the same wires as one.
  D2, D2b and E too (the committed setting: two threads, one, and the commit itself).
- Pin access in detailed routing (11 s) is gone; the GDS merge (2 s) was left out in runs B to E, and
  the committed flow keeps it for `make layoutplot`; the load's swing between runs
  (B's passes took 7 s more than A's) is as large.
- Less of M2 for the global route (flow/fastroute.tcl) moves the horizontal wires off M2, the cells' pin
  layer, onto M4: the detailed route's M2 falls from 3553 to 1846 µm and its M4 rises from 1033 to 2670 µm
  (runs A and D2). The first pass then leaves 473 violations instead of 743 (20 % of M2 offered), the
  second 13 instead of 40, and the third pass takes 17-26 s instead of 61-71. The global route needed extra
  rounds to clear its overflow at 20 % and ended with none (M2 53 % used); the detailed route is shorter
  (8944 µm and 23,972 vias against 9075 µm and 24,884). At 40 % the second pass left 29, at 30 % 25, at
  10 % 32, so 20 % stays.
- Under the planted fault (K1, K2; 2997 cells) the M2 setting leaves 458, 44 and 26 violations after the
  first three passes and saves less: the router took 357 s of CPU against 377 s.
- The first two passes stay whole: a profile of run A's first pass (perf, 40 s of it) finds the maze
  search in about 27 % of the time, spacing look-ups in 8 % and memory allocation in 7 %, the router's own
  work. They take 235-290 s of CPU between them in every run, most of the flow.
- Two threads: the router's wall time falls from 267-367 s to 158-212 s, and its CPU moves by -2 to +9 %
  (C against A and B, D against D1, D2 against D2b). Signoff runs benches side by side on every core, so
  the second thread takes a core another bench would use for about three minutes; in the faults part each
  fault has two cores, and there it is free.

## Results

Bench flow by hand on commit 3b5921a (run E of the second round: `nice -n 5 python3 flow/flow.py --dir
/tmp/fc/E` on a copy of the commit, 2026-12-22 16:04-16:10 UTC, beside another flow run and other work;
320 s wall, 450 s of CPU, detailed routing 150 s of wall and 280 s of CPU on two threads), against the run
of commit 6b7a2e3 (run F of the first round, 06:52-07:13 UTC, beside run B; 1218 s wall, 1216 s of one core,
detailed routing 890 s of it):

| figure | 3b5921a (E) | 6b7a2e3 (F) | limit |
|---|---|---|---|
| ref_period_ns | 4.000 | 4.000 | ≤ 4.0 |
| div_period_ns | 2.500 | 2.500 | ≤ 4.0 |
| setup_slack_ns | +0.591 | +0.586 | ≥ 0 |
| hold_slack_ns | +0.017 | +0.018 | ≥ 0 |
| drc_violations | 0 | 0 | 0 |
| power_mw | 0.289 at typical | 0.291 at typical | ≤ 1.0 (stretch) |
| area_um2 | 341 (2981 cells; 45 % of the core) | 341 (2981 cells; 45 %) | reported |

`signoff sim signoff/blusampler.toml flow` on commit 0a07f27 (the flow of 3b5921a; 2026-12-22 16:12-16:18
UTC, beside run D4) gave the same figures, every flow row met, in 347 s of wall and 495 s of CPU. The same
flow as run F ran 511 s on one core at 15:22 UTC (run A of the second round): the machine's load moves
this bench by more than any setting.

Before the free sites (run 0, commit 1db28ef, 2026-12-22 05:37 UTC): setup +0.593, hold +0.019, no routing
violation, 0.285 mW, 341 um2 in 2978 cells, the same as the run of commit b8747cb below.

The first bench flow by hand (`python3 flow/flow.py --dir /tmp/flowrun1` on the working tree of 2026-12-21
that became the commit adding flow/; 16 minutes of one core, detailed routing 11 of them, beside other
runs), with synthesis's adder map: setup +0.657 (the lock port from ref_lost; the worst path inside ref_clk
had +1.25), hold +0.017, no routing violation, 0.275 mW at typical (sequential 35 %, combinational 40 %,
clock tree 25 %), 333 um2 in 2903 cells, 311 of them flops.

In the same run every path between the two clocks fell in the exceptions' group: `report_checks -from` each
clock `-to` the other listed only bounded paths (the Gray bus, the synchronisers, the count read while held,
ref_lost to the ports), and `check_setup` reported nothing. The sign-off's own figures are in README.md.

Without the adder map (flow/config.mk, ADDER_MAP_FILE empty; doc/failures.md, "The flow's hold repair
aborted on a half adder"), bench flow by hand on commit b8747cb (`python3 flow/flow.py --dir
build/flowx/a0`, 2026-12-21, 18 minutes of one core beside another flow run): ref_period_ns 4.000,
div_period_ns 2.500, setup_slack_ns +0.593, hold_slack_ns +0.019, drc_violations 0, power_mw 0.285, 341
um2 in 2978 cells. With the planted fault on a copy (the same commit): setup_slack_ns -0.364, hold +0.019,
no routing violation.

## The planted fault

tests/faults/flow-crossing-bound-ns.patch writes the crossings' bound in ns (`set cross_max 1.0`), where the
asap7 SDC counts in ps: a slip that the kit's units invite. Every crossing and asynchronous input must then
close in 1 ps, and bench flow reports a negative setup slack, so row flow_setup fails ([[fault]]
flow-crossing-bound-ns in signoff/blusampler.toml).

By hand on a copy of commit 3b5921a with the patch applied (run K2 of the second round: `nice -n 5 python3
flow/flow.py --dir /tmp/fc/F2`, 2026-12-22 16:00-16:06 UTC, 338 s wall, 504 s of CPU, beside other work):
setup_slack_ns −0.377, hold +0.019 ns, no routing violation, 0.290 mW, 343 um2 in 2997 cells, so the row
flow_setup fails. On commit 9d28c4a (run K1, the router on two threads before the M2 setting): −0.375.

On a copy of commit 6b7a2e3 with the patch applied (`nice -n 5 python3 flow/flow.py --dir
/tmp/flowtime-fault`, 2026-12-22 06:31-06:51 UTC, 1189 s, beside run 5): setup_slack_ns −0.375, every other
figure within its limit (hold +0.019 ns, no routing violation), so the row flow_setup fails. Before the free
sites (the first working tree, 19 minutes): −0.308.
