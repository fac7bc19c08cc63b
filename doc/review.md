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
| R7 | the ring must cover 3.9-5.1 GHz at every corner and both temperature ends | the vco bench at every corner and at 0 and 105 C (fmin_ghz, fmax_ghz, overlap_pct); in the sign-off run fmin is 3.13-3.41 GHz at tt, 2.06-2.21 at ss, 4.73-5.20 at ff, and fmax 5.26-5.93 at tt, 3.58-4.00 at ss, 7.57-8.59 at ff | built; unmet at ss and ff, standing in signoff/pending with these figures (the corner repair is the next issue's) |
| R8 | run cost | every bench prints runtime_s; `make stepcheck` compares the loop deck's edges at 1, 2 and 4 ps on a 20 ns slice (doc/stepcheck.md: 2 ps is within 2.3 ps of 1 ps, 4 ps stops); the sign-off's wall time is in the issue's closing note | built |
| R9 | a stopped reference freezes lock; one missing edge | logic bench; model missing-edge case | pending (`logic-r9-watchdog`, `model-r9-missing-edge`) |
| R10 | start-up: vmid collapsed in reset; the filter had not settled before the search | start-up deck `benches/startup.sp`: bias, lpf and ring from power-up with hold on, printing when vmid and vctl settle | built |
| R11 | spurs at f_ref/2 from the FLL's comparison | loop bench prints spur_half_dbc (row half_ref_spur) | built |
| R12 | the power row leaves out the logic | flow power and goal ip_power_mw | pending (`blusampler:goals:ip_power_mw`; the stretch row logic_power is printed unmet until the flow exists) |
| S1 | band search can miscount by one with either reset level of the divider: with the divider's first edge soon after release, 64 ns holds 8 edges for bands up to 12.5 % slow | the divider's reset level (div_out low while rst is high) and first-rise time are measured at every corner (`benches/fll_divider.sp`: the first edge comes after the 29th VCO edge plus 51 ps at tt, 67 ps at ss, 41 ps at ff, at N = 20 and 16); rule for the logic: the search compares its count with the count that this first-rise time gives for the target (window and first edge both counted in VCO periods), and one transistor search step runs at each corner | divider timing measured; logic and the transistor search step pending (`s1-band-search-count`) |
| S2 | the frequency loop (crossover about 2 f_z) is about three times too slow for the 200 ns relock | rule for the model: relock at +-1 % with the FLL's integral path shown inside the 60 ns budget before the filter and pump are redesigned (e.g. a pump straight into the Rz-Cz junction) | pending (`s2-fll-relock-speed`, with `blusampler:spec:relock`) |
| S3 | a band chosen at one temperature need not hold lock over 0 to 105 C | the vco bench at both temperature ends: at tt, band 0 at the window's bottom runs 3.41 GHz at 0 C and 3.13 GHz at 105 C, and band 15 at its top 5.93 and 5.26 GHz (`signoff sim ... vco --corner tt`, 2026-12-20): a drift of about 8 to 11 %, three or more band steps of about 140 MHz, where the plan leaves 0.35 step. The case holds. Rule for the ring and the logic: each band reaches, on both sides of its middle, half a step plus the drift over 0-105 C and +-5 % supply, checked in the vco bench with the band held | still open (`s3-band-drift-margin`) |
