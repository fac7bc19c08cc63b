# Dead-zone detector: windows and flags at the comparison rate

The plain deck benches/dzd_deadzone.sp holds one pfd - dzd - cp chain fed as the loop feeds it: r and d
are 125 MHz square waves, each through its own two-inverter driver (benches/tapload.sp), the pump takes
ib_cp from the bias block, and dz_clr rises 4 ns after each comparison as the logic drives it. d rises one
lead step later each comparison, so the lead at the pfd's pins grows by one step a comparison, and falls with
r (a PWL since the fourth round of doc/cost.md; the falls do nothing in the pfd). benches/dzd_deadzone.py
runs it for four chains (narrow or wide window, r leading or d leading), three ladders a chain, each from the
last ladder's last failing lead to its first lead that sets the flag:

| window | coarse ladder | second ladder | last ladder |
|---|---|---|---|
| narrow | 2 to 34 ps by 8 ps | 2 ps | 0.5 ps |
| wide | 140 to 332 ps by 32 ps | 8 ps | 1 ps |

Each ladder must fail first and then pass at every later lead, and each one after the first repeats the last
one's last fail. A window's edge is the first lead whose upg (dng) reaches vdd/2; the flag's minimum pulse is
the first lead that sets aup (adn), read when the logic samples it, less that edge. The deck runs the
trapezoidal method at a 200 ps maximum step, as every deck of the project. `make dzd CORNER=...` runs it
alone; benches/characterise.py takes the model's dz_* keys from it.

Since the run-cost work of 2026-12-22 (doc/cost.md, "Pump charge, dead zone and noise: third round") the
wide chains' ladders stop at the window's first passing lead: the model takes the narrow window's flag
minimums in both windows, so the wide flag minimums below are no longer measured. Bench agree runs the
wide up chain alone (its locked loop uses the wide window, the up side's, in both directions).

## Figures (ps)

| corner | narrow up | narrow dn | flag min up | flag min dn | wide up | wide dn | wide flag min up / dn |
|---|---|---|---|---|---|---|---|
| tt | 11.51 | 10.55 | 3.08 | 2.50 | 216.86 | 216.06 | 2.93 / 3.02 |
| ss | 14.52 | 13.01 | 4.54 | 3.69 | 218.82 | 217.15 | 3.90 / 4.00 |
| ff | 9.51 | 8.59 | 2.49 | 2.46 | 218.84 | 218.14 | 2.90 / 1.94 |

`python3 benches/dzd_deadzone.py --corner C --dir build/dzd-trap3-C`, commit 27dbe57, 2026-12-21 (commit
21b1b24, whose deck ran one idle comparison more, gave the same figures). Each edge lies within one
last-ladder step below the figure.

## Trap against Gear

Until commit c229239 the deck ran Gear at a 200 ps maximum step (trap stopped, see Step marks). Its figures,
on the same blocks (commit 8bb4f80), against trap's above:

| corner | narrow up / dn | flag min up / dn | wide up / dn | wide flag min up / dn |
|---|---|---|---|---|
| tt, Gear | 11.50 / 10.55 | 3.01 / 2.55 | 215.70 / 215.16 | 3.12 / 3.00 |
| tt, trap - Gear | +0.01 / 0.00 | +0.07 / -0.05 | +1.16 / +0.90 | -0.19 / +0.02 |
| ss, Gear | 14.52 / 13.08 | 4.47 / 3.73 | 217.77 / 216.28 | 4.04 / 3.90 |
| ss, trap - Gear | 0.00 / -0.07 | +0.07 / -0.04 | +1.05 / +0.87 | -0.14 / +0.10 |
| ff, Gear | 9.52 / 8.58 | 2.48 / 2.47 | 217.86 / 217.12 | 3.01 / 2.01 |
| ff, trap - Gear | -0.01 / +0.01 | +0.01 / -0.01 | +0.98 / +1.02 | -0.11 / -0.07 |

The narrow windows and every flag minimum agree within the last ladder's step (0.5 ps narrow, 1 ps wide):
they are the same comparisons, the figures differing only by the measured lead. The wide windows come one
1 ps step later on trap at every corner. That is Gear's step error on the RC ramp, not the method: the wide
up side's last ladder at tt (212 to 220 ps by 1 ps) run on one deck with only the method, the maximum step or
the marks changed gives

| run | points | window | flag lead |
|---|---|---|---|
| Gear, 200 ps, no marks | 3,920 | 215.70 | 218.82 |
| Gear, 10 ps maximum step | 10,839 | 216.84 | 219.81 |
| Gear, marks every 10 ps | 5,520 | 216.97 | 219.96 |
| trap, marks every 10 ps | 4,411 | 217.08 | 220.04 |
| trap, marks every 20 ps (the bench) | 3,227 | 216.86 | 219.79 |

(deck of commit c229239, its `.options` line set to Gear or its tmax to 10p where stated, dzd_run.spice
`lsg=1 nar=0 l0=212p dl=1p ncmp=9`, header and cells of the tt run above; the marks of rows three and four
from 100 ps after the leading edge to 350 ps after the lagging one; 2026-12-21; the last row is the tt run
above). Every run with steps of 10 ps or
less at the crossing passes from the same comparison (set lead 217 ps); Gear at 200 ps passes one comparison
earlier. The wide figures of the tables before commit c229239 are 0.9-1.2 ps short for that reason.

## Step marks

Trap stopped the wide chains with "timestep too small". On the wide window's RC ramp (about 0.23 ns) trap
grows its step to 45-90 ps, until one step carries the squaring inverter through its whole swing; that step
fails, and so does every retry down to 2.5e-22 s. ngspice's OSDI load starts each retry from the failed
iterate, not from a prediction off the last accepted point, and the BSIM-CMG card has no voltage limiting;
a clamp diode on the inverter's output reports iterates far above the rail (the failure record). An unloaded minimum inverter on a 300 ps ramp
stops the same way (tests/cases/trapstop/inverter_ramp.sp). A 10 ps maximum step mends it but costs about
1,000 points a comparison. So the wide chains carry a step-mark source, Vmark, a 0/1 V PWL into 1 kOhm with
a corner every 20 ps from 120 ps after the leading input's edge to 250 ps after the lagging one in every
comparison: ngspice takes a breakpoint at each corner, which keeps the step under about 10 ps wherever the RC
node can cross the inverter's threshold, and leaves the rest of the 8 ns at up to 200 ps. The narrow chains
carry none: a pulse of at most 34 ps leaves their RC node far above the inverter's threshold.

## Wide window against T_vco

| f_vco | T_vco/2 + 50 ps | 1.5 T_vco | least margin below | least margin above |
|---|---|---|---|---|
| 4.0 GHz | 175 ps | 375 ps | 41.1 ps (tt, dn) | 156.2 ps (ff, up) |
| 5.0 GHz | 150 ps | 300 ps | 66.1 ps (tt, dn) | 81.2 ps (ff, up) |

The window does not track T_vco: it stays at 216-219 ps at every corner although its resistor follows
rscale (0.85-1.15), and T_vco is set by N, not by the corner. A fixed window inside 175-300 ps meets the bound for every N, and a 1 % step still wakes the
frequency loop within (219 + 125) / 80 = 4.3 comparisons at 4.0 GHz (4.0 at 5.0 GHz), inside the five of
architecture section 2. A window that tracks T_vco would need a replica of the ring's delay: five
ring-stage replicas biased from vctl and the band bits (0.83 T_vco plus the gate, 182-223 ps over 4-5 GHz)
for each side, about 170 devices and their load on vctl, which adds about 38 % to the whole-loop deck's
cost. It is not built.

## Cost

| | comparisons | time points | one core |
|---|---|---|---|
| Gear, two ladders a chain | about 120 | 44,900-49,800 | 153-201 s |
| trap, 10 ps maximum step, two ladders (tt) | 120 | 121,799 | 321 s |
| trap with step marks, three ladders: tt | 84 | 22,399 | 69 s |
| ss | 108 | 27,310 | 76 s |
| ff | 96 | 25,986 | 74 s |

Row one is the Gear deck's record (commit 8bb4f80); row two the deck of commit 438c9d0 on trap with a 10 ps
maximum step (`python3 benches/dzd_deadzone.py --corner tt`, 2026-12-21); the rest the runs of Figures.
Each corner now takes under 90 s of one core by hand. Inside bench model at tt (`signoff sim
signoff/blusampler.toml model --corner tt --out build/signoff-model-tt`, commit 972cec5, 2026-12-21) the
same 22,399 points took 89 s of ngspice CPU on a busier machine and gave the figures above. At ss (both sides) and ff (up) the flag's edge falls one 8 ps
cell above the window's in the wide chain, so its last ladder runs 17 comparisons instead of 9. A narrow
comparison costs about 190-215 points, a wide one about 305-325 with its marks.

In the run-cost work's fourth round (Run cost of the block tables, "Pump charge, dead zone and noise: fourth
round") d became a PWL that falls with r, saving the second cluster of steps its own fall cost each
comparison (8 % of the points: 20,990 against 22,833 at tt), and each window's operating point is solved
once (a 1 ps run, as a transient starts) and given to its ladders as a .nodeset: a ladder's operating
point then takes 4 Newton iterations instead of about 1,460 of gmin stepping, which had been about a fifth
of the deck's iterations. The ladders and their comparisons are the same; every figure came out the same
at tt and ff, and at ss the wide up window read 218.77 ps for 218.82 ps (the same comparison, its lead
measured 0.05 ps shorter).
