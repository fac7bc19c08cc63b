# Design review: findings and the test or run that covers each

The findings are those of the design review of the plan (R1 to R12) and of its second review (S1 to S3).
A "pending" entry names the key under which signoff/pending lists it until its test exists.

| id | finding, in short | test or run | state |
|---|---|---|---|
| R1 | the sampler can settle on a zero just outside the dead zone, balanced by the pump | dzd window deck `benches/dzd_windows.sp` (both windows at the corner, in `make blocks`); the model's divider-delay sweep | dzd deck built; model sweep pending (`model-r1-sweep`, issue 2 of the plan's order) |
| R2 | a 20 MHz crossover gives 33 MHz closed-loop bandwidth; a typical trim table cannot follow the corners | the vco bench prints K_v of every band and its spread; model bw_mhz and peaking_db at every corner and N | K_v built; model pending (`blusampler:spec:bandwidth`, `blusampler:spec:peaking`) |
| R3 | without Cp the pulse kicks leave the window | Cp in blocks/lpf.sp; the vco bench measures each band from 0 to vdd; the detector deck into the filter | built (lpf, vco bench); agree bench pending (`blusampler:spec:agreement`) |
| R4 | relock after 1 % exceeds 200 ns | model relock at +-1 % for N = 16 and 20 at every corner | pending (`blusampler:spec:relock`) |
| R5 | false lock on wide-quiet counts | model: forced 0.3 % residual must not raise lock; logic bench | pending (`model-r5-false-lock`, `blusampler:spec:logic_bench`) |
| R6 | band search reads a stale count; the PFD pumps during search | logic bench with behavioural ring and divider; transistor check of vctl during a search step | pending (`logic-r6-search`, `r6-vctl-during-search`) |
| R7 | the ring must cover 3.9-5.1 GHz at every corner and both temperature ends | the vco bench at every corner and at 0 and 105 C (fmin_ghz, fmax_ghz, overlap_pct) | built; unmet corners stand in signoff/pending with their figures |
| R8 | run cost | every bench prints runtime_s; `make stepcheck` compares the loop deck's edges at 1, 2 and 4 ps (docs/stepcheck.md); the sign-off's wall time is in the issue's closing note | built |
| R9 | a stopped reference freezes lock; one missing edge | logic bench; model missing-edge case | pending (`logic-r9-watchdog`, `model-r9-missing-edge`) |
| R10 | start-up: vmid collapsed in reset; the filter had not settled before the search | start-up deck `benches/startup.sp`: bias, lpf and ring from power-up with hold on, printing when vmid and vctl settle | built |
| R11 | spurs at f_ref/2 from the FLL's comparison | loop bench prints spur_half_dbc (row half_ref_spur) | built |
| R12 | the power row leaves out the logic | flow power and goal ip_power_mw | pending (`blusampler:spec:logic_power`, flow issue) |
| S1 | band search can miscount by one with either reset level of the divider | the divider's reset level and first-rise time are measured at every corner (`benches/fll_divider.sp`); the logic's search compares with the count that the first-rise time gives; one transistor search step at each corner | divider timing built; logic and transistor search step pending (`s1-band-search-count`) |
| S2 | the frequency loop is about three times too slow for the 200 ns relock | model relock with the FLL's integral path, before the filter and pump are redesigned | pending (`s2-fll-relock-speed`, with `blusampler:spec:relock`) |
| S3 | a band chosen cold need not hold lock when warm (no drift limit) | vco bench with the band held, frequency at both temperature ends against half a step plus drift | pending (`s3-band-drift-margin`) |
