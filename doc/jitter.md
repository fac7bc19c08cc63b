# Jitter (model.jitter_ps)

The jitter is an estimate from simulated sensitivities and device noise: ngspice has no periodic noise
analysis and its devices are silent in transient. benches/ringnoise.py runs four plain decks at the
detector's band and vctl of the corner (about 4.5 GHz), one ngspice at a time, and model/blumodel turns
their tables into the output's phase noise and jitter for each N (model/noise.h, model/README.md).

| deck | what it gives |
|---|---|
| benches/ring_snap.sp | the ring from rest, 12 ns at 4 ps; its last point is the snapshot (.ic) of the others |
| benches/ring_isf.sp | unkicked, then 24 kicks of 1 fC (2 ps pulses, alternating sign, 2 periods apart, walking once through the cycle) into p1, n1 and the tail node vt, and 8 kicks of 2 fC into p1 at every third phase (the linearity check); trap, 200 points a cycle; dphi/dq of each kick, read from half a period after it to the next |
| benches/ring_noise.sp | at 24 bias points of the unkicked cycle, the taps, vt and the tap loads' outputs held; .noise at 1 MHz with every generator: each device's white and 1/f current into each held node |
| benches/det_noise.sp | the gm cell's gm and output noise (pulse on, 1 kHz to 1 GHz, fitted white + 1/f), the capacitance at sp while held (kT/C) |

The kicks came 3 periods apart, read from 1.5 periods after each, and the 2 fC run had 24 kicks, until the
run-cost work of 2026-12-22 (Run cost of the block tables, "Pump charge, dead zone and noise: fourth
round"): the crossing half a period to 1.5 periods after a kick already sat within 0.9 % of the largest
step of the later ones, and the linearity check compares the 2 fC steps with the 1 fC ones at the 2 fC
kicks' phases. The ISF decks take 60 % of the periods they took, and jitter_ps moved by at most 0.009 ps.
The results below are from the earlier deck.

The loop at each N is the model's own: the band, pw and vctl its search and lock reach, the detector's
slope at its falling zero (pw, vctl), the ring table's K_v, the filter's Rz, Cz, Cp, and the pulse's
delay. The reference is -150 dBc/Hz flat; Rz's noise is 4kTR. Each term is integrated from 10 kHz to
100 MHz, both sidebands.

## Results on the committed tables

`model/blumodel --tables tests/cases/tables/C` at commit 240db8e, 2026-12-21, on the tables made again
from the merged blocks (vmid near the window's middle; tests/cases/tables/README.md; the noise tables by
`python3 benches/ringnoise.py --corner C --tables DIR`); ps rms; H's -3 dB beside the model's measured
bw_mhz. (The first run, at commit 0856c9f on the tables before vmid moved, gave 2.24-2.85 ps at tt and
ss and 1.62-1.85 ps at ff.)

| corner | N | band | pw | jitter | ring | Rz | detector | reference | H -3 dB (MHz) | bw_mhz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 8 | 2 | 2.82 | 2.66 | 0.93 | 0.13 | 0.13 | 14.2 | 15.3 |
| tt | 17 | 9 | 2 | 2.71 | 2.55 | 0.92 | 0.13 | 0.13 | 15.3 | 16.5 |
| tt | 18 | 10 | 2 | 2.63 | 2.46 | 0.91 | 0.13 | 0.14 | 16.2 | 17.5 |
| tt | 19 | 10 | 2 | 2.56 | 2.42 | 0.84 | 0.12 | 0.14 | 16.7 | 18.1 |
| tt | 20 | 11 | 2 | 2.49 | 2.33 | 0.84 | 0.12 | 0.14 | 17.8 | 19.3 |
| ss | 16 | 13 | 4 | 2.73 | 2.54 | 0.98 | 0.18 | 0.14 | 17.7 | 19.4 |
| ss | 17 | 14 | 4 | 2.82 | 2.67 | 0.87 | 0.16 | 0.13 | 16.0 | 17.3 |
| ss | 18 | 14 | 4 | 2.65 | 2.49 | 0.88 | 0.16 | 0.14 | 18.4 | 20.3 |
| ss | 19 | 15 | 4 | 2.62 | 2.47 | 0.84 | 0.16 | 0.14 | 18.7 | 20.6 |
| ss | 20 | 15 | 4 | 2.69 | 2.57 | 0.77 | 0.14 | 0.14 | 17.3 | 18.8 |
| ff | 16 | 1 | 2 | 1.91 | 1.76 | 0.72 | 0.10 | 0.14 | 17.1 | 17.9 |
| ff | 17 | 2 | 2 | 1.82 | 1.68 | 0.68 | 0.09 | 0.15 | 18.4 | 19.3 |
| ff | 18 | 3 | 2 | 1.75 | 1.61 | 0.66 | 0.09 | 0.15 | 19.7 | 20.7 |
| ff | 19 | 4 | 2 | 1.70 | 1.56 | 0.64 | 0.09 | 0.15 | 20.8 | 21.8 |
| ff | 20 | 5 | 2 | 1.65 | 1.51 | 0.63 | 0.09 | 0.16 | 21.9 | 22.9 |

| corner | Gamma_rms (p1) | Gamma_dc (p1) | q_max (fC) | flicker corner of L | L_ring at 1 MHz | kicks linear | decks' CPU |
|---|---|---|---|---|---|---|---|
| tt | 0.603 | -0.348 | 20.0 | 2.20 MHz | -73.4 dBc/Hz | 3.9 % | 116 s |
| ss | 0.540 | -0.284 | 14.0 | 1.51 MHz | -73.7 dBc/Hz | 3.4 % | 105 s |
| ff | 0.582 | -0.340 | 30.9 | 2.37 MHz | -75.8 dBc/Hz | 1.7 % | 124 s |

The limit (5 ps) and the stretch (4 ps) hold at every corner and N; the budget of architecture section 8
(1.0 ps: ring 0.7, detector + Rz 0.5, reference 0.2) does not: the ring gives 1.5-2.7 ps and Rz 0.57-0.92.

The ring is starved: every charge it is given leaves through the tail, so each kick delays it (Gamma's
mean is -0.28 to -0.35, and a kick into vt moves it by -34 mrad/fC at tt at every phase, within 1.1). The
tail's current noise therefore goes straight to frequency: the V-to-I converter and the tail mirror (Nb,
Nnd, Npf, Npm, Npd, Nst) give 99-100 % of the 1/f term and 86-90 % of the white term at every corner;
the stage devices are negligible. The ring's share falls only with less noise in that chain (larger
mirror devices, fewer mirror stages) or a lighter starve (toolnotes, Ring oscillators and PLLs).

Bench model under signoff, `signoff sim signoff/blusampler.toml model --corner tt --out
build/signoff-jitter` (commit 0856c9f, 2026-12-21, 6.6 min, the noise step 118 s of it with 114 s of
ngspice CPU) measured its own tables and read the same figures: jitter_ps 2.45, 2.47, 2.32, 2.24, 2.27 ps
for N = 16..20 (ring 2.30, 2.35, 2.19, 2.11, 2.16; Rz 0.82, 0.74, 0.75, 0.74, 0.67; detector 0.10-0.13;
reference 0.14-0.15), rows jitter and jitter_stretch met at tt.

![Phase noise by source at N = 18, tt](phase_noise_tt.png)

`make pnplot` (`python3 benches/plot_pn.py tests/cases/tables/tt 18 doc/phase_noise_tt.png`), commit
0856c9f, 2026-12-21.

## What the estimate assumes

- The loop is taken in continuous time with the pulse's delay; its -3 dB point reads 6-11 % under the
  model's measured bw_mhz.
- The kicks and the .noise run at the detector's band and vctl (N = 18); another N scales L_ring by
  (f / f_osc)^2 (the band's capacitance sets f at the same current).
- p2, p3, n2, n3 take p1's and n1's ISF shifted by the ring's symmetry (n1 against p1 shifted by pi:
  within 3.5 % of the largest value at tt).
- A device at two held nodes drives one current between them (g = g_a - g_b); its 1/f noise is one slow
  source through its cycle-weighted ISF; its white noise at each bias point is independent.
- BSIM-CMG's 1/f exponent is 1 (the kit sets none); the densities are read at 1 MHz.
- The detector: kT/C of the held pair (2kT/C_h differential) times gm w, and the gm cell's noise while the
  pulse is on; the pump (idle in lock) and the bias block's noise are left out.
