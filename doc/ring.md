# Ring oscillator (blocks/ring.sp)

The oscillator after its corner repair (review findings F1, F3, G1, G4, R2, R7, S3). Figures are from
`signoff sim signoff/blusampler.toml vco --corner tt|ss|ff` on 2026-12-20; the S3 tables are from
`python3 benches/vco.py --s3` on the same runs.

## Ports

Unchanged: `ring vdd vss vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3`. The starving current is made inside the
block from vctl and resistors, so the ring has no line from the bias block.

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| vctl | in | control voltage; two gates only (4 and 8 fins), no DC load on the filter |
| b0..b3 | in | band code, 0 slowest; a high bit removes its capacitor |
| p1 n1 p2 n2 p3 n3 | out | stage outputs, swing about 0.25 V to vdd; each drives one tap-loading inverter (pmos_slvt 3 over nmos_rvt 1) |

## Circuit

| part | devices | why |
|---|---|---|
| stages | 3 x 2 inverters, 48 + 48 fins, lvt | far stronger than the tail, so the frequency follows the tail current |
| keepers | 3 x 4 devices, 16 fins | hold the p and n rails in antiphase |
| V-to-I | Nvn (slvt, 4 fins, 2 kOhm), Nvp (slvt PMOS, 8 fins, 3 kOhm), Rb 4 kOhm and Nb (2 fins, gate at vdd) into the PMOS diode Npd | Nvn's turn-on at the window's bottom and Nvp's turn-off at its top bend opposite ways, so the sum stays nearly straight |
| tail | Npm 1:1 into the NMOS diode Nnd (24 fins), floor Npf (PMOS, 1 fin, gate at vss), Nst 104 fins into vt, Cnd 50 fF | a current source, not a resistor: vt no longer pins the top of the window |
| fixed load | 20 fF on each output | |
| band bank | 4, 8, 16, 32 fF on each output, PMOS switches of 2, 4, 8, 16 fins; 250, 125, 62, 31 kOhm from each far plate to vdd | 80 fF at code 0, 20 fF at code 15; the resistors (1 ns with their capacitor) hold an off plate's level, whose drift moved the frequency by -1.1e-3 over 40 ns |

Every device is drawn at l=20n (F3): 56 transistors, none at l=40n. The first ring's resistive tail (a
bypass device with its gate at vdd beside an slvt device from vctl) gave an S-shaped curve whose top folds
over once the tail enters triode; a band span of 1.3x with it gave a K_v spread of 40-50 %.

Temperature: the V-to-I current rises when hot (thresholds fall), Rb's current rises with the diode's
voltage, and the currents of Nb and Npf (gates at a rail) fall with mobility. With the floor and the fixed
draw split this way a band's middle moves by -0.7 to +3.1 % from 0 to 105 C at typical, where the first
ring ran 8-11 % slower hot. Resistors follow rscale, so the corners still move the frequency: at the
window's middle a band at ss runs 0.64-0.68x of typical, at ff 1.45-1.60x.

## Results

`signoff sim signoff/blusampler.toml vco --corner tt|ss|ff`, 2026-12-20, with the window that
benches/window.py gave at that time (0.21-0.31 V wide; it moves as the gm cell and pump are reworked).

| corner | temp (C) | window (V) | fmin_ghz | fmax_ghz | overlap_pct | kv_spread_pct | K_v of the bands in 4-5 GHz (GHz/V) | ring_power_mw | tap p1 (V) | runtime_s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.155-0.455 | 2.16 | 8.26 | 226 | 9.8 | b9 4.56, b10 4.94 | 0.67 | 0.27-0.69 | 126 |
| tt | 105 | 0.190-0.410 | 2.33 | 7.82 | 119 | 6.2 | b8 3.82, b9 4.10, b10 4.42 | 0.67 | 0.29-0.68 | 122 |
| ss | 0 | 0.135-0.445 | 1.37 | 5.66 | 198 | 13.7 | b13 4.41, b14 4.72, b15 4.90 | 0.46 | 0.24-0.66 | 152 |
| ss | 105 | 0.175-0.385 | 1.50 | 5.34 | 104 | 8.1 | b13 3.89, b14 4.04, b15 4.08 | 0.45 | 0.26-0.65 | 124 |
| ff | 0 | 0.200-0.485 | 3.50 | 12.01 | 347 | 10.7 | b0 3.75, b1 3.93, b2 4.14, b3 4.37, b4 4.64 | 1.01 | 0.29-0.73 | 143 |
| ff | 105 | 0.210-0.425 | 3.65 | 11.22 | 194 | 4.6 | b1 3.38, b2 3.57, b3 3.77, b4 4.02 | 0.97 | 0.31-0.72 | 136 |

Limits: fmin_ghz <= 4.0, fmax_ghz >= 5.0, overlap_pct >= 30: met at all six points, and the aim of
3.9-5.1 GHz as well. The typical targets of architecture section 4 (band 0's bottom <= 2.57 GHz at 0 C,
band 15's top >= 7.85 GHz at 105 C), printed beside them: 2.16 GHz met, 7.82 GHz just short, which this
ring's corner spread (below) leaves harmless: ss reaches 5.34 GHz. Ring power and tap swing are read at
band 8, mid-window.

An earlier state of the gm cell and pump gave windows of 0.36-0.46 V reaching down to 0.08 V; the same
ring (without the plate resistors below) then met the rows as well (fmin 1.31-3.51 GHz, fmax 5.63-12.34
GHz, overlap 204-403 %), with a K_v spread of 9.7-20.9 % and S3 margins of +5.6 to +6.9 %.

K_v per band (kv_bNN_ghz_v, slope over the central 80 % of the window), GHz/V:

| corner | temp | b0 | b1 | b2 | b3 | b4 | b5 | b6 | b7 | b8 | b9 | b10 | b11 | b12 | b13 | b14 | b15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.56 | 2.69 | 2.85 | 3.01 | 3.21 | 3.41 | 3.65 | 3.90 | 4.24 | 4.56 | 4.94 | 5.33 | 5.79 | 6.18 | 6.54 | 6.74 |
| tt | 105 | 2.25 | 2.37 | 2.52 | 2.67 | 2.86 | 3.05 | 3.27 | 3.51 | 3.82 | 4.10 | 4.42 | 4.71 | 5.04 | 5.26 | 5.43 | 5.46 |
| ss | 0 | 1.73 | 1.82 | 1.92 | 2.04 | 2.17 | 2.32 | 2.49 | 2.67 | 2.91 | 3.15 | 3.44 | 3.73 | 4.10 | 4.41 | 4.72 | 4.90 |
| ss | 105 | 1.55 | 1.64 | 1.75 | 1.86 | 1.99 | 2.13 | 2.30 | 2.47 | 2.71 | 2.93 | 3.19 | 3.43 | 3.70 | 3.89 | 4.04 | 4.08 |
| ff | 0 | 3.75 | 3.93 | 4.14 | 4.37 | 4.64 | 4.92 | 5.24 | 5.58 | 6.03 | 6.44 | 6.91 | 7.37 | 7.91 | 8.32 | 8.69 | 8.87 |
| ff | 105 | 3.21 | 3.38 | 3.57 | 3.77 | 4.02 | 4.27 | 4.55 | 4.84 | 5.23 | 5.57 | 5.94 | 6.27 | 6.65 | 6.89 | 7.07 | 7.10 |

Against the first ring's 1.45 GHz/V near 5 GHz at typical, K_v of the bands in 4-5 GHz at typical is
3.82-4.94 GHz/V, 2.6-3.4x; across all corners those bands run 3.38-4.94 GHz/V. K_v is 0.93-1.07 f per
volt at typical 0 C and 0.76-0.93 at 105 C (f at mid-window), the least in band 15; 0.68-1.14 over all
six points.

K_v spread over the central 80 % (aim +-10 %, R2): 4.6-13.7 %, missed at ss 0 C and ff 0 C. The V-to-I
is straight over about 0.3 V; the windows that reach lowest (0.135 V) or widest bend it most.

## Band drift margin (S3)

Each band held at 0 and 105 C at the same corner (the runs above, `python3 benches/vco.py --s3
RUN_0C RUN_105C`). A band locked anywhere within half a step of its middle at one temperature must still
reach that frequency at the other: the margins below are the reach beyond half a step plus the drift, in
% of f, worst of the four (cold lock warmed up or down, hot lock cooled up or down).

| corner | worst margin, all bands | where | worst of the bands that reach 3.96-5.05 GHz |
|---|---|---|---|
| tt | +2.69 % | band 11, locked at 0 C, warmed, downward (step 8.6 %, drift +2.8 %) | +2.69 % (band 11) |
| ss | +2.02 % | band 11, locked at 0 C, warmed, downward | +2.05 % (band 12) |
| ff | -0.33 % | band 15 (10.5-10.9 GHz), locked at 0 C, warmed, upward (step 7.5 %, drift -3.5 %) | +5.02 % (band 7) |

S3 is met in every band that the loop can use, and missed by 0.33 % of f in ff's band 15, which runs at
twice the output frequency: the hot window there is 0.215 V wide.

Typical, every fourth band and the top (the same run):

| band | step (%) | drift 0 -> 105 C (%) | cold lock, hot: up | down | hot lock, cold: up | down |
|---|---|---|---|---|---|---|
| 0 | 4.7 | +1.9 | +9.2 | +5.1 | +10.6 | +13.6 |
| 4 | 5.7 | +2.5 | +9.7 | +4.3 | +9.8 | +13.9 |
| 8 | 7.4 | +3.1 | +9.9 | +3.1 | +8.8 | +14.0 |
| 11 | 8.6 | +2.8 | +8.7 | +2.7 | +8.5 | +13.1 |
| 12 | 8.8 | +2.4 | +7.9 | +2.8 | +8.6 | +12.5 |
| 15 | 8.3 | -0.7 | +3.2 | +4.7 | +9.9 | +8.4 |

The binary bank makes the step grow from 4.7 % at band 0 to about 9 % at the top, while each band's span
is the same share of f; the top bands set the margin.

## Bench (benches/vco.py)

One ngspice at a time (F7), 16 transients of 10-22 ns with a 4 ps maximum step, 56 + 12 transistors:
98-169 s a run on a loaded machine (122-152 s in the runs above). Band 0's holds are fixed (1.6 ns in the
window); every later band's holds measure 1.7 periods of the band below at its slowest level. Each
transient starts from p1 high and n1 low: from the operating point the identical rails lock in antiphase
only as numerical noise grows, which took up to 1.5 ns and once left a band's first level at 2.4x its
frequency. A measured level whose periods differ by more than 2 % fails the run. Besides the figures the
bench writes vco_curves.csv (the model's f(band, vctl) over 0..vdd) and vco_bands.csv (each band's
bottom, middle and top in the window), which `vco.py --s3 RUN_0C RUN_105C` reads.

## Fault

tests/faults/ring-band-bits-swapped.patch swaps bits 1 and 2 of the bank on all six outputs (bit 1's 8 fF
switched by b2, bit 2's 16 fF by b1), so codes 3 and 4, and 11 and 12, run backwards. Applied to a copy of
the repository, `signoff sim signoff/blusampler.toml vco --corner tt` gives overlap_pct -284.4 % at 0 C and
-216.8 % at 105 C: band_overlap missed at both, while fmin and fmax (bands 0 and 15) are unchanged.

## Taps

Tap p1 swings 0.24-0.31 V to 0.65-0.73 V over the corners (table above, band 8 at mid-window), where the
first ring swung from about 0.15 V: a saturated current-source tail holds vt near 0.25-0.3 V, and the
blocks that read the taps see a crossing about 40-80 mV higher.

## Open

- K_v spread (aim 10 %): up to 13.7 % on the windows above; 16-18 % on 0.20-0.50 V at typical (by hand,
  before the plate resistors) and up to 20.9 % on the 0.45 V-wide windows seen earlier. The V-to-I is
  straight over about 0.3 V; over 0.15-0.50 V no sizing of it that was tried (its fins, resistors,
  diode) stayed within 10 %.
- S3 in ff's band 15: -0.33 % of f.
- All devices are at the minimum length; the tail mirror's flicker noise goes straight into the
  frequency. Its share of the ring's jitter is for the ISF and .noise runs.
- The margins above hold for that day's windows; a window moved up or narrowed moves them.
