# The logic's OpenROAD flow

blu_ctrl goes through the stock OpenROAD-flow-scripts on asap7 from $FLOW_HOME, driven by one short script,
flow/flow.py (bench flow). The repository holds only the design's own inputs: flow/config.mk (sources,
corners, floorplan), flow/blu_ctrl.sdc (constraints) and flow/power.tcl (the power step). The script runs the
flow's `make finish` with WORK_HOME in a folder outside the sources ($SIGNOFF_DIR/orfs under signoff), then
`make run` with flow/power.tcl, and reads its figures from OpenROAD's reports; a report or section that is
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

## Results

Bench flow by hand on commit 6b7a2e3 (run F above: `nice -n 5 python3 flow/flow.py --dir /tmp/flowtime-F`,
2026-12-22 06:52-07:13 UTC, beside run B; 1218 s wall, 1216 s of one core, detailed routing 890 s of it):

| figure | value | limit |
|---|---|---|
| ref_period_ns | 4.000 | ≤ 4.0 |
| div_period_ns | 2.500 | ≤ 4.0 |
| setup_slack_ns | +0.586 | ≥ 0 |
| hold_slack_ns | +0.018 | ≥ 0 |
| drc_violations | 0 | 0 |
| power_mw | 0.291 at typical | ≤ 1.0 (stretch) |
| area_um2 | 341 (2981 cells; 45 % of the core) | reported |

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

By hand on a copy of commit 6b7a2e3 with the patch applied (`nice -n 5 python3 flow/flow.py --dir
/tmp/flowtime-fault`, 2026-12-22 06:31-06:51 UTC, 1189 s, beside run 5): setup_slack_ns −0.375, every other
figure within its limit (hold +0.019 ns, no routing violation), so the row flow_setup fails. Before the free
sites (the first working tree, 19 minutes): −0.308.
