# blu_ctrl: the PLL's logic

blu_ctrl starts the PLL, finds the ring's band by counting divider edges against the reference, sets the
pulse code from the trim table, acquires lock in two phases (narrow dead zone with the pulser off, then wide
with the pulser on), and watches for loss of lock, a band that cannot reach the target and a stopped
reference. It is synthesisable SystemVerilog in rtl/, one module a file, with two clock domains: ref_clk
(250 MHz) and div_clk (the divider's output, 125 MHz at lock).

| file | module | what it holds |
|---|---|---|
| rtl/blu_ctrl.sv | blu_ctrl | top: the ports below, the two reset synchronisers, wiring |
| rtl/blu_seq.sv | blu_seq | sequencer: states, band search, trim, lock counts, time-outs |
| rtl/blu_act.sv | blu_act | dead-zone activity: sampling aup/adn, dz_clr, quiet, loss and persistence counts |
| rtl/blu_regs.sv | blu_regs | register port and configuration |
| rtl/blu_divcnt.sv | blu_divcnt | free-running count of div_out's rising edges (div domain) |
| rtl/blu_wdog.sv | blu_wdog | reference watchdog (Gray counter in ref, watcher in div, handshake) |
| rtl/blu_sync.sv | blu_sync | two-flop synchroniser |
| rtl/blu_rst_sync.sv | blu_rst_sync | reset synchroniser: asynchronous assert, release after two clock edges |
| rtl/blu_trim.svh | (include) | reset values BAND_TYP, TRIM_PW, CNT_EXP; hand-written placeholder until model/trimgen writes it |

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference, 250 MHz; the main domain |
| div_clk | in | 1 | div_out (125 MHz at lock); counts divider edges, watches ref |
| rst_n | in | 1 | reset: asynchronous assert, synchronous release in each domain |
| aup, adn | in | 1 each | sticky dead-zone flags from dzd, cleared by dz_clr |
| addr, wdata, we | in | 5, 8, 1 | register port, synchronous in the ref domain |
| rdata | out | 8 | read data, combinational from addr |
| band | out | 4 | ring band code (0 slowest) |
| pw | out | 3 | pulse code |
| pul_en | out | 1 | pulser enable |
| nsel | out | 4 | divider modulus, N = 16 + nsel |
| hold | out | 1 | ties the filter's Rz-Cz junction to vmid |
| div_rst | out | 1 | holds the divider (div_out low) |
| pfd_rst | out | 1 | holds the PFD and the reference divide-by-2 |
| narrow | out | 1 | narrow dead zone |
| dz_clr | out | 1 | clears aup/adn on its rising edge |
| bias_en | out | 1 | bias power-down bit (high = on; on from reset) |
| lock | out | 1 | lock flag |
| cal_fail | out | 1 | calibration failure |
| n_err | out | 1 | an N outside 16..20 was written and refused |
| state | out | 4 | sequencer state (table below) |

Every output is a flop in the ref domain except two: lock is lock_q AND NOT ref_lost and pfd_rst is
pfd_rst_q OR ref_lost, where ref_lost comes from the watchdog in the divider's domain. Both may only be
forced (lock low, PFD held) from there; they are released only through the ref domain.

## States

| code | state | hold | div_rst | pfd_rst | pul_en | narrow | leaves when |
|---|---|---|---|---|---|---|---|
| 0 | RESET | 1 | 1 | 1 | 0 | 1 | one cycle after the ref domain leaves reset |
| 1 | BIAS | 1 | 1, then 0 for the last 8 cycles | 1 | 0 | 1 | after 16 cycles, to SEARCH |
| 2 | SEARCH | 1 | 0 only in each step's window | 1 | 0 | 1 | after 4 steps (5 when it ends at band 15), to TRIM or FAIL |
| 3 | TRIM | 1 | 1 | 1 | 0 | 1 | one cycle: pw from the table |
| 12 | ALIGN | 0 | 1 for one cycle, then 0 | 1 | 0 | 1 | PFD released PFD_DLY cycles after the divider, to ACQ_F or RELOCK_F |
| 4 | ACQ_F | 0 | 0 | 0 | 0 | 1 | 16 narrow-quiet cycles, to ACQ_S |
| 5 | ACQ_S | 0 | 0 | 0 | 1 | 0 | 8 wide-quiet cycles, to LOCKED; loss, to RELOCK_F |
| 6 | LOCKED | 0 | 0 | 0 | 1 | 0 | loss (one wide-window event in any 8 cycles), to RELOCK_F |
| 7 | RELOCK_F | 0 | 0 | 0 | 0 | 1 | 8 narrow-quiet cycles, to RELOCK_S |
| 8 | RELOCK_S | 0 | 0 | 0 | 1 | 0 | 8 wide-quiet cycles, to LOCKED; loss, to RELOCK_F |
| 9 | NEIGHBOR | 1 | 1 | 1 | 0 | 1 | 8 cycles at the neighbouring band, to TRIM |
| 10 | FAIL | 1 | 1 | 1 | 0 | 1 | parked (cal_fail high) until a restart |
| 11 | PDOWN | 1 | 1 | 1 | 0 | 1 | CTRL.bias_en written 1, to BIAS |

lock is high in LOCKED only. In ACQ_F, ACQ_S, RELOCK_F and RELOCK_S (and in the TRIM, ALIGN and NEIGHBOR
steps between them) a timer runs from the last search or the last time lock was high; at LOCK_TO x 8 cycles
(512) a full search starts. A restart (a valid N, an override, CTRL.restart) goes to SEARCH from any state
but RESET, BIAS and PDOWN, and clears cal_fail; CTRL.bias_en = 0 goes to PDOWN from any state.

## Registers

Writes and reads take one reference cycle; the ref domain accepts them from the third reference edge after
reset is released (its reset synchroniser).

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x00 | STATUS | R | - | [7] lock, [6] cal_fail, [5] n_err, [4] reference lost, [3:0] state |
| 0x01 | N | RW | 20 | N, 16..20; another value is refused (N kept) and sets n_err; a valid write clears n_err and restarts |
| 0x02 | CODES | R | - | [6:4] pw, [3:0] band |
| 0x03 | CTRL | RW | 0x01 | [0] bias_en; [1] restart (write 1; reads 0) |
| 0x04 | BAND_OVR | RW | 0x00 | [7] enable, [3:0] band: the search takes this band without counting; a write restarts |
| 0x05 | PW_OVR | RW | 0x00 | [7] enable, [2:0] pw: the trim takes this code; a write restarts |
| 0x06..0x09 | TRIM01..TRIM67 | RW | TRIM_PW | pw for band - band_typ = -4..+3: two codes a register, [2:0] the lower offset, [6:4] the next |
| 0x0A..0x0C | BTYP | RW | BAND_TYP | band_typ for N = 16..20: 0x0A [3:0] N=16, [7:4] N=17; 0x0B N=18, N=19; 0x0C [3:0] N=20 |
| 0x0D..0x11 | CNTEXP16..20 | RW | CNT_EXP | a band is fast enough when its count reaches this (generated: the count at N x f_ref in 16 cycles) |
| 0x12 | CNT_SPAN | RW | 2 | band 0 counted CNT_EXP + CNT_SPAN or more: too fast, calibration failure |
| 0x13 | NQ_ACQ | RW | 16 | narrow-quiet cycles that end ACQ_F |
| 0x14 | NQ_REL | RW | 8 | narrow-quiet cycles that end RELOCK_F |
| 0x15 | WQ | RW | 8 | wide-quiet cycles that raise lock |
| 0x16 | PERSIST | RW | 16 | one-sided pumping for PERSIST x 8 cycles (128) tries the neighbouring band |
| 0x17 | LOCK_TO | RW | 64 | no lock in LOCK_TO x 8 cycles (512): full search |
| 0x18..0x1B | CNT0..CNT3 | R | 0 | the counts of the last search's four steps (step 0 always counts band 7) |
| 0x1C | CNT4 | R | 0 | the count of band 15 when the search ended there |
| 0x1D | TIMING | RW | 0xF0 | [2:0] PFD_DLY: cycles between the divider's and the PFD's release in ALIGN; [7:4] search window in reference cycles, 0 = 16 (reset 15, see the search) |
| 0x1E | RUNS | R | 0 | [7:4] neighbour tries, [3:0] searches since reset (both saturate at 15) |
| 0x1F | ID | R | 0xB5 | identity |

## Band search

The divider runs for the last 8 cycles of BIAS, with pfd_rst and hold still asserted, so that the divider's
domain has left its reset synchroniser before the first count (G5). Each of the search's steps takes 27
reference cycles with vctl held at vmid:

| cycle of the step | action |
|---|---|
| 0 | band set |
| 0..7 (0..8 with the 15-cycle window) | settle, divider held |
| edge ending cycle 7 (8) | div_rst released; the ref domain reads the divider's count (standing still) as the start |
| edge ending cycle 23 (the 16th, or 15th, reference edge) | div_rst re-asserted: the count stops |
| edge ending cycle 26 | the count read again; count = end - start (mod 256), compared with CNT_EXP(N) |

The count is a free-running 8-bit counter in the divider's domain that the search never clears; the ref
domain reads it only while div_rst holds the divider, so the value is still and no synchroniser is needed
(R6: the count is not read stale and is not reset with the divider). A band is fast enough when
count >= CNT_EXP. The search is binary over [0, 15]: it counts the middle band (7 first), keeps the lower
half when the band is fast enough and the upper half otherwise, and after four steps holds the lowest band
that is fast enough. Four steps never count band 15, so a search that ends there counts band 15 in a fifth
step; if that is not fast enough, cal_fail rises and the logic parks in FAIL. A search that ends at band 0
has counted band 0; if it counted CNT_EXP + CNT_SPAN or more, the ring is far too fast and cal_fail rises.

**Quantisation.** The divider's first rise comes E ring edges after div_rst falls (div_first_edges, less
the ring's phase at the release, 0..1 edge) plus its delay, then one rise every 2N ring edges. With a window
of W reference cycles, the count reaches K when the K-th rise falls inside it, so the search's threshold is

  f_th = (E - phase + 2N (K - 1)) / (W T_ref - delay),   r = f_th / (N f_ref) ~ (E/N + 2(K - 1)) / W.

One count is 2/W of frequency (about 13 %), and one cycle of window moves r by about 7 %. The ring's phase at
the release moves the threshold by one ring edge in about 14N, about 0.35 %. The search keeps the lowest band
whose frequency at vmid reaches f_th, so that band's frequency at vmid lies between r and r times one band
step of N x f_ref, and the band must reach N x f_ref from there.

CNT_EXP is generated as the count of a ring at N x f_ref in a 16-cycle window, K = 8 for E below 2N. In 16
cycles that gives r = (E/N + 14)/16, just below 1 (0.875 to 1): the chosen band can sit a few % below the
target at vmid and must tune up. The logic instead counts in a 15-cycle window by default (TIMING[7:4] = 15;
the window ends at the same edge and starts a cycle later, so a step still takes 27 cycles), which puts the
threshold just above the target, r = (E/N + 14)/15 = 1 + (E/N - 1)/15, for any first rise of N to 2N ring
edges: the chosen band sits at or above N x f_ref at vmid and tunes down. That matches where vmid sits in
the control window (near its top, conventions) and the committed rings, which tune about 9 % below vmid and
under 1 % above it within the window at tt.

| tables | E | r in 16 cycles, N = 20 / 16 | r in 15 cycles, N = 20 / 16 | band step |
|---|---|---|---|---|
| synthetic (tests/cases/model/synth) | 29 | 0.964-0.967 / 0.986-0.990 | 1.029-1.032 / 1.052-1.056 | 7.8 % |
| committed (tests/cases/tables), tt | 29 | 0.964-0.967 / 0.986-0.989 | 1.028-1.031 / 1.051-1.055 | about 3 % |

With the committed tt tables the 15-cycle window locks every N with vctl at 0.22-0.31 V, inside the window
(0.16-0.44 V); the 16-cycle window at N = 20 keeps band 10, 2 % slow at vmid, which needs a neighbour step
(bench case "search window 16 cycles"). At N = 16 the 15-cycle threshold is 5.1-5.5 % above the target and
the band can sit up to 8.6 % above it at vmid, at the end of its reach below vmid: two search cases move one
band down before they lock (listed misses below). Neither window covers every N with those bands; the
bands' reach around vmid must cover the spread above.

### One search step on transistors (S1, R6)

benches/searchstep.py (`make searchstep CORNER=...`, by hand, outside CI) runs the whole transistor deck as
the logic holds it in SEARCH: hold on, pfd_rst high, the pulser off, the narrow window, the reference
through its two inverters; div_rst falls 30 ps after a reference edge and rises 15 reference cycles later.
It counts the divider's rises in that window and predicts them as the model does, from the corner's
committed tables (div_first_edges, div_first_extra_s) and the ring's period in the same deck; it also reads
vctl against vmid through the step (R6: within 5 mV). The band is the lowest whose table frequency at vmid
reaches N f_ref. Runs of 2026-12-20 (`python3 benches/searchstep.py --corner C` on the blocks of commit ab945bf):

| corner | N | band | ring at vmid, over N f_ref | count, transistors / model | first rise after release, transistors / model | vctl - vmid, worst |
|---|---|---|---|---|---|---|
| tt | 20 | 10 | 5.2745 GHz, +5.49 % | 8 / 8 | 5.4823 / 5.4875 ns | 0.006 mV |
| ss | 20 | 14 | 5.0358 GHz, +0.72 % | 7 / 7 | 5.7947 / 5.8006 ns | 1.207 mV |
| ff | 16 | 0 | 4.4515 GHz, +11.29 % | 8 / 8 | 6.5033 / 6.5060 ns | 0.010 mV |

The first rise on transistors comes 3-6 ps before the model's, a fortieth of a ring period, so the count
the logic reads is the model's; in these runs no rise fell within 1.4 ns of the window's end, so the step
shows the first-rise time and not a count on its threshold. At ss band 14 counts 7 and is too slow in the
15-cycle window (its threshold sits about 1 + (E/N - 1)/15 above the target), which is why the loop at ss
runs on band 15. vctl stays within 1.3 mV of vmid with the PFD held in reset.

## Trim

pw = TRIM[clamp(band - band_typ(N), -4, +3)], or PW_OVR when enabled, taken in TRIM after every search and
every neighbour step.

## Acquisition, lock and loss

**Sampling (R9).** The PFD compares on every other reference edge: the reference divide-by-2 rises on the
first reference edge after pfd_rst falls and on every second one after it (the "A" edges). blu_act samples
aup and adn on the falling reference edge 2 ns after each A edge, when the pump of that comparison has
started (it starts within the window after the comparison's leading edge), and again on the next rising
edge (B): a two-flop synchroniser with half a cycle to settle. dz_clr rises just after each B edge and falls
after the next A edge, so a flag is always read before the clear, and dzd keeps a set that arrives while
dz_clr is high, so no event is lost. The reading is consumed at the next A edge, and the sequencer decides
on the counts with that reading included, so a decision takes effect 8 ns after its comparison. One reading
covers one comparison, that is two reference cycles, and the counts below are kept in reference cycles.

The first reading after a state change belongs to the comparison made at that edge, under either window.
It never counts as activity, and it counts as quiet only in the wide-window states (a comparison quiet in
the narrow window is quiet in the wide one too); in ACQ_F and RELOCK_F every counted reading is a
narrow-window comparison.

| count | rule |
|---|---|
| narrow-quiet | consecutive quiet readings x 2 cycles; ACQ_F ends at NQ_ACQ (16), RELOCK_F at NQ_REL (8) |
| wide-quiet | the same with the wide window and the pulser on; lock rises at WQ (8) (R5) |
| loss | an active reading among the last 4 (any 8 cycles), in ACQ_S, LOCKED and RELOCK_S: RELOCK_F, band and pw kept. A wide-window event means the divided phase is beyond T_vco/2 + 50 ps of the centre, which a locked loop does not reach; waiting for a second one cost 8 ns of the relock budget (doc/relock.md) |
| persistence | aup alone (or adn alone) in consecutive readings for PERSIST x 8 cycles (128): the neighbouring band up (down), through NEIGHBOR and TRIM (R7); at band 15 (0) there is none: cal_fail |
| time-out | no lock for LOCK_TO x 8 cycles (512) since the last search or lock: full search |

Each count restarts when the state changes. In ALIGN (after TRIM, or after a reference loss) the divider and
the PFD restart together, the PFD PFD_DLY cycles after the divider, so that the divider's first rise and the
reference divide-by-2's first rise are close: the PFD pairs whichever edges come first after its reset.

## Reference watchdog (R9)

A 4-bit Gray counter in the ref domain advances on every reference edge; the divider's domain synchronises
it (one bit changes at a time) and counts its own edges while the value stands still. After 4 divider
periods without a move, ref_lost rises in the divider's domain: lock falls at once and the PFD is held, so
the pump stops driving vctl. The synchroniser adds two divider edges, so lock falls 6 to 7 divider periods
after the last reference edge. ref_lost falls only after a four-phase handshake with the ref domain, which
has by then left LOCKED for ALIGN (divider and PFD restarted, band and pw kept) and RELOCK_F; ALIGN waits
until the handshake has ended, so the PFD is always released by the ref domain. One missing reference edge
(8 ns without an edge) does not trip the watchdog; the FLL sees the reference divide-by-2 flipped, the loss
rule drops lock and RELOCK brings it back.

## Clock domains and reset

| crossing | from, to | how |
|---|---|---|
| rst_n | pin, ref | blu_rst_sync: asynchronous assert, release on the second ref_clk edge |
| rst_n | pin, div | blu_rst_sync on div_clk (runs once the divider runs in BIAS) |
| aup, adn | dzd, ref | a falling-edge flop 2 ns after each A edge, then a rising-edge flop (half a cycle to settle); consumed at the next A edge |
| divider count (8 bits) | div, ref | read only while the divider is held, standing still (a false path for timing) |
| reference Gray count (4 bits) | ref, div | two flops, one bit changing a reference edge |
| ref_lost | div, ref | two flops; acknowledged by wd_ack |
| wd_ack | ref, div | two flops |
| lock, pfd_rst | div into the outputs | ref_lost gates lock and holds the PFD; release only from ref flops after the handshake |

## Benches

`make -C tb` builds them; `python3 tb/logic.py` (the command of bench `logic`) builds and runs them in
`$SIGNOFF_DIR` or build/logic, writes the tools' output to build.log, reset_icarus.log,
reset_verilator.log, bench.log and coverage.log there, and prints bench_failures, reset_failures,
line_coverage_pct and runtime_s. `--tables ROOT` takes the block tables from ROOT/{tt,ss,ff}/ instead of
tests/cases/tables; a missing table fails every case of its corner.

- **tb/logic_tb.cpp**, the self-checking bench: blu::Sim of model/sim.h (the model's own sources, built by
  model/Makefile into the bench's folder with blu_ctrl Verilated for line coverage) at each corner's
  tables. Each check prints PASS or FAIL with its figures; the bench counts the failures.
- **tb/reset_tb.sv**, the reset test: every output checked for x and z in the middle of every reference
  cycle from the assertion of reset on, the reset values checked, through bias, search, a write to every
  register, a refused N, a second reset in the middle of a search and a power-down. It runs in Icarus
  (iverilog -g2012; its count is reset_failures) and in a Verilator --timing coverage build.
- **Coverage**: Verilator's --coverage-line points (line and branch points of the RTL) of both benches,
  merged on the RTL's source lines and instance names; line_coverage_pct is verilator_coverage's total
  with a point counted once it is hit.

| case (each corner) | what it checks |
|---|---|
| lock N=16..20 | the search keeps the band the count predicts (from the tables, either end of the phase uncertainty; band 15 with cal_fail when none is fast enough); lock within 4 us and held 1 us with the output timing error under one VCO period peak to peak (no slip), no cal_fail |
| search N=20 and N=16, band at vmid on target +-0.3 % and +-1 %, and on the count's threshold +-0.3 % and +-1 % (R6) | set_ring_scale puts band 7 there; the searched band is the predicted one, the loop locks on it and holds |
| G5 | band 7's first count after reset equals its count after a restart and after a second reset |
| R5 ring forced +-0.3 % from reset, and +0.3 % after lock | force_ring_hz: lock never rises in 6 us (5 us after the loss) |
| R9 stopped reference | lock falls within 7 divider periods of the last edge and stays low 1 us; after the reference returns, lock again with the band kept |
| R9 one missing reference edge | lock falls, comes back with the band kept and no full search |
| cal_fail, ring too slow / too fast | set_ring_scale so that band 15 at vdd is 10 % short, or band 0 at vmid is 1.5x (and at 0 V 1.1x): cal_fail set, band 15 / 0, FAIL, lock never rises; a restart clears cal_fail and fails again |
| cal_fail, band 0 pumping down | a ring held 8 % fast: the search ends at band 0, its pump stays down, cal_fail |
| N=21, 15, 0, 255 refused; N=18 after a refusal | n_err set, N and lock kept; a valid N clears n_err, restarts and locks at 18 |
| reset mid-search | reset values at once, the same band as a clean run, lock |
| relock N=20 and N=16, +-1 % | lock falls and comes back with the band kept, no full search, no slip |
| neighbour band up / down (R7) | a drift that leaves the band half a step short at the vctl rail: the first move is to the neighbour in the pump's direction, then lock |
| registers | ID, band and pw overrides, configuration registers read back, CODES, power-down and back |
| search window 16 cycles | TIMING window 16: the searched band is the one the count predicts for it; lock |

### Results

Runs: `python3 tb/logic.py --tables tests/cases/model/synth` (the model's synthetic tables, pump 80/420 uA)
and `python3 tb/logic.py --tables tests/cases/tables` (the committed tables, made from the blocks before the
ring's corner repair, as remade at 14:16), 2026-12-20, with the relock changes of doc/relock.md and
rtl/blu_trim.svh from model/trimgen on the synthetic tables.

| figure | synthetic tables | committed tables |
|---|---|---|
| bench checks (tt, ss, ff) | 56, 56, 56 | 56, 51, 51 (a case with no first lock is one check) |
| bench_failures | 0 | 47 (tt 2, ss 23, ff 22) |
| reset_failures | 0 (1202 checks over 1164 reference cycles) | 0 |
| line_coverage_pct | 97.3 | 97.6 |
| runtime_s | 44 with the builds | 49 with the builds |

The coverage misses are saturation branches of counters and band 15 counted fast in the fifth step.

| tables, corner | bands N = 16..20 | lock after reset release (us) | relock +1 % / -1 %, N = 20 (ns from the step) | lock low after the reference stops |
|---|---|---|---|---|
| synthetic, tt | 6 7 7 8 9 | 0.73-0.76 | 156 / 135 | 68.0 ns (6.5 divider periods) |
| synthetic, ss | 9 10 10 11 12 | 0.71-0.72 | 148 / 175 | 68.0 ns (6.5) |
| synthetic, ff | 3 4 5 5 6 | 0.74-0.77 | 156 / 183 | 70.0 ns (6.5) |
| committed, tt | 6 7 9 11 12 (N = 17: searched 8, one neighbour step) | 1.77-2.49 | 614 / 619 | 54.0 ns (6.5) |
| committed, ss | none: band 15 runs 3.60 GHz at vmid; cal_fail | never | - | - |
| committed, ff | none: band 0 runs 5.18 GHz at 0 V; cal_fail | never | - | - |

Misses with the committed tables, kept as listed: at ss and ff the ring cannot reach N x f_ref at any N, so
the search and the pump rule set cal_fail and every case that needs a lock fails; at tt, two N = 16 search
cases (band 7 at vmid on the target +1 % and on the threshold -1 %) lock one band below the searched one
after a neighbour step, as the 15-cycle threshold leaves the band at the end of its reach.

Fault tests/faults/logic-search-compare.patch (the search's >= written >), applied in a copy of the
repository and run the same way: bench_failures = 69 with the synthetic tables (against 0) and 114 with the
committed tables (against 52).

## Known limits

- With a ring that cannot move (force_ring_hz), the PFD's start offset in ALIGN (the divider's first rise
  1.8 ns after the reference divide-by-2's at N = 20 with the synthetic tables) keeps aup up for longer than
  the persistence count at a 0.3 % error, so the logic steps up a band although the ring is fast. Lock never
  rises, as R5 wants; with vctl free the FLL removes the offset well within the count.
- The lock and relock times above are the model's loop with these tables; those rows are the model bench's.
