# Dead-zone detector: windows and flags at the comparison rate

The plain deck benches/dzd_deadzone.sp holds one pfd - dzd - cp chain fed as the loop feeds it: r and d
are 125 MHz square waves, each through its own two-inverter driver (benches/tapload.sp), the pump takes
ib_cp from the bias block, and dz_clr rises 4 ns after each comparison as the logic drives it. d's period is
8 ns plus one lead step, so the lead at the pfd's pins grows by one step a comparison. benches/dzd_deadzone.py
runs it for four chains (narrow or wide window, r leading or d leading) with a coarse ladder (2 ps narrow,
8 ps wide) and then a fine one (0.5 ps narrow, 1 ps wide) from the last coarse fail to the first flag set.
A window's edge is the first lead whose upg (dng) reaches vdd/2; the flag's minimum pulse is the first lead
that sets aup (adn), read when the logic samples it, less that edge. `make dzd CORNER=...` runs it alone;
benches/characterise.py takes the model's dz_* keys from it.

## Figures (ps)

| corner | narrow up | narrow dn | flag min up | flag min dn | wide up | wide dn | wide flag min up / dn |
|---|---|---|---|---|---|---|---|
| tt | 11.50 | 10.55 | 3.01 | 2.55 | 215.70 | 215.16 | 3.12 / 3.00 |
| ss | 14.52 | 13.08 | 4.47 | 3.73 | 217.77 | 216.28 | 4.04 / 3.90 |
| ff | 9.52 | 8.58 | 2.48 | 2.47 | 217.86 | 217.12 | 3.01 / 2.01 |

tt: `signoff sim signoff/blusampler.toml model --corner tt --out build/signoff-dzd` (its tables' blocks.csv);
ss and ff: `python3 benches/dzd_deadzone.py --corner C --dir build/dzd2-C`; all on commit 8bb4f80,
2026-12-21. Each edge lies within one fine step below the figure.

Before the flag's set was gated (review H9), the same deck at tt gave narrow 10.51 / 9.06 ps with the
flags set 0.99 / 1.49 ps beyond them, and 2.02 / 0.98 ps in the wide window (dzd.sp of commit 7711c63).

## Wide window against T_vco

| f_vco | T_vco/2 + 50 ps | 1.5 T_vco | least margin below | least margin above |
|---|---|---|---|---|
| 4.0 GHz | 175 ps | 375 ps | 40.2 ps (tt, dn) | 157.1 ps (ff, up) |
| 5.0 GHz | 150 ps | 300 ps | 65.2 ps (tt, dn) | 82.1 ps (ff, up) |

The window does not track T_vco: it stays at 215-218 ps at every corner although its resistor follows
rscale (0.85-1.15), and T_vco is set by N, not by the corner. A fixed window inside 175-300 ps meets the bound for every N, and a 1 % step still wakes the
frequency loop within (218 + 125) / 80 = 4.3 comparisons at 4.0 GHz (4.0 at 5.0 GHz), inside the five of
architecture section 2. A window that tracks T_vco would need a replica of the ring's delay: five
ring-stage replicas biased from vctl and the band bits (0.83 T_vco plus the gate, 182-223 ps over 4-5 GHz)
for each side, about 170 devices and their load on vctl, which adds about 38 % to the whole-loop deck's
cost. It is not built.

## Cost

About 160 transistors and 44,900-49,800 time points a corner (gear, 200 ps largest step): 153-201 s of
one ngspice at a time (toolnotes' 28 µs a transistor a time point gives 200-220 s); in bench model at tt
it took 176 s.
