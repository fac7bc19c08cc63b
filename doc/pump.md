# The frequency loop's charge pump: charge per passed pulse and idle currents

Design review H11 found that the pump enters the model as DC current times pulse width, and H12 that the
idle pump leaks about 24 nA into the Rz-Cz junction at ss, 105 C. This page gives what the pump charge
deck measured on the pump before and after its redesign by current steering.

## The deck

benches/cp_charge.sp runs the pump as in the loop: ib from the bias block's ib_cp; upg and dng each through
an inverter pair with the dead-zone detector's output-stage sizes and its load on them; both outputs into
the real filter with its hold open, through 0 V sources. One passed pulse every 8 ns: eight up pulses, then
eight dn pulses, of set widths 12, 16, 20, 35, 50, 80, 120 and 200 ps at the source (a 9 ps pulse did not
reach vdd/2 at the pump's input at ss). The width is measured at the pump's input at vdd/2; each charge is
the integral over its comparison less the idle current times 8 ns. The idle currents are the mean over the
8 ns before the first pulse, with both inputs low. benches/cp_charge.py runs the deck at the control
window's lower quarter, middle and upper quarter and writes pumpq.csv and pumpidle.csv.

| command | what |
|---|---|
| `python3 benches/cp_charge.py --corner C --dir DIR` (or `make pumpq CORNER=C`) | both tables into DIR, about 40 s of one core |
| `python3 -m unittest tests/test_cp_charge.py` | the reader's known answers (in `make test`) |

A maximum step of 10 ps instead of 20 ps moved no charge of 20 ps or wider by more than 1.2 % (0.2 fC), at tt,
0.305 V, on the steered pump (deck of commit 4a153c2, cp.sp of commit 7f64b26, 2026-12-21).

## Charge per passed pulse

Runs: `python3 benches/cp_charge.py --corner C --dir build/cpq/old-C` on the deck of commit 4a153c2 with
cp.sp of commit 438c9d0 (before), and the same on cp.sp of commit 7f64b26 (after), 2026-12-21. q/IW is the
charge over the DC current at the same vctl (benches/window.py's sweep) times the measured width. Middle of
the control window; up is charge into the node, dn charge out of it.

| corner | width (ps) | before: up into vctl, fC (q/IW) | before: dn out of vctl | after: up into vctl | after: dn out of vctl |
|---|---|---|---|---|---|
| tt, 0.305 V | 16 | 0.00 (0.00) | -0.19 (-0.15) | 1.12 (0.92) | 0.93 (0.74) |
| | 21 | 0.00 (0.00) | -0.12 (-0.08) | 1.67 (1.06) | 1.71 (1.06) |
| | 36 | 0.70 (0.25) | 0.07 (0.02) | 2.96 (1.07) | 3.05 (1.07) |
| | 51 | 4.41 (1.11) | 3.29 (0.82) | 4.05 (1.03) | 4.19 (1.04) |
| | 121 | 9.03 (0.95) | 7.78 (0.81) | 9.33 (1.00) | 9.55 (1.00) |
| | 201 | 13.33 (0.85) | 11.50 (0.72) | 15.14 (0.98) | 15.70 (0.99) |
| ss, 0.280 V | 15 | 0.00 (0.00) | -0.10 (-0.09) | 0.00 (0.00) | 0.00 (0.00) |
| | 20 | 0.00 (0.00) | -0.04 (-0.03) | 1.18 (0.74) | 0.55 (0.34) |
| | 36 | 0.65 (0.23) | 0.15 (0.05) | 3.04 (1.04) | 3.15 (1.06) |
| | 51 | 3.61 (0.89) | 1.79 (0.44) | 4.25 (1.03) | 4.41 (1.05) |
| | 121 | 9.69 (1.01) | 7.86 (0.82) | 9.71 (1.00) | 9.93 (1.00) |
| | 201 | 14.51 (0.91) | 12.17 (0.76) | 15.77 (0.98) | 15.99 (0.97) |
| ff, 0.3425 V | 12 | 0.00 (0.00) | -0.38 (-0.35) | 0.22 (0.22) | 0.03 (0.03) |
| | 16 | 0.00 (0.00) | -0.20 (-0.13) | 1.48 (1.03) | 1.50 (1.00) |
| | 36 | 2.20 (0.68) | 0.73 (0.22) | 3.33 (1.05) | 3.43 (1.04) |
| | 51 | 5.12 (1.11) | 4.47 (0.95) | 4.61 (1.03) | 4.81 (1.03) |
| | 121 | 9.46 (0.86) | 8.24 (0.74) | 10.38 (0.97) | 10.83 (0.98) |
| | 201 | 13.88 (0.76) | 11.97 (0.65) | 16.84 (0.95) | 18.06 (0.98) |

The junction charges follow the same ratios within 0.03 (the tables in each run folder). Before the
redesign the pump passed nothing below about 35 ps: its switch drivers (a 4-fin inverter for up, 1 then 4
fins for dn) drive 258 fins of switch gates, so a short pulse never closed the switches. Above that, q/IW
wandered from 1.11 to 0.65 with width, the dn side 10-50 % below the up side, and each pulse left a tail:
the first dn comparisons after the 200 ps up pulse still took 0.33-0.38 fC into vctl (the negative dn
charges at 7-16 ps). The deck did not reproduce H11's 4.0 mV against 1.6 mV for a 50 ps pulse: with the
detector's drive the 50 ps charge was 0.4-1.1 of I W; the fault it shows is the dead zone and the width
dependence. After the redesign q/IW is 0.95-1.08 from 20 ps (36 ps at ss) to 200 ps at every corner and level,
with no charge carried into the next comparison. Shorter pulses still fall short: at 16 ps 0.92 up and 0.74
dn at tt, at 20 ps 0.74 up and 0.34 dn at ss, and 11-15 ps (up to 15 ps at ss) moves nothing, since the
detector's drive leaves such a pulse a runt that the pump's first inverter does not follow (a 12- and
24-fin taper instead of 16 and 16 changed nothing at tt).

## Idle currents

Signed, positive into the node (nA), both inputs low, from the same runs.

| corner | vctl (V) | before: into vctl | before: into z | after: into vctl | after: into z |
|---|---|---|---|---|---|
| tt | 0.235 / 0.305 / 0.375 | 0.100 / 0.081 / 0.042 | 0.553 / 0.452 / 0.257 | -0.002 / -0.005 / -0.007 | -0.007 / -0.015 / -0.033 |
| ss | 0.2275 / 0.280 / 0.3325 | 4.52 / 4.43 / 4.28 | 23.79 / 23.41 / 22.57 | -0.069 / -0.007 / 0.037 | -0.349 / -0.030 / 0.195 |
| ff | 0.2712 / 0.3425 / 0.4138 | 0.014 / -0.012 / -0.083 | 0.105 / -0.023 / -0.390 | -0.003 / -0.007 / -0.014 | -0.012 / -0.032 / -0.068 |

At ss, 105 C the leak into z fell 68-770 fold (at least 68 over the three levels) and into vctl 66-650 fold.

## Static phase offset at ss, 105 C

Estimate: the total idle current into vctl and z times T_ref = 4 ns, over |K_d|. At ss the search picks
band 15 for N = 20, 4 bands above band_typ(20) = 11; the trim index saturates at +3, where rtl/blu_trim.svh
gives pw = 4, so |K_d| = 7.768 fC/rad (kd_c_per_rad_pw4 of the committed ss tables, tests/cases/tables/ss).

| pump | lower quarter | middle | upper quarter |
|---|---|---|---|
| before | 28.32 nA: 0.0146 rad | 27.84 nA: 0.0143 rad | 26.85 nA: 0.0138 rad |
| after | -0.418 nA: -0.00022 rad | -0.037 nA: -0.00002 rad | 0.231 nA: 0.00012 rad |

The aim is 0.025 rad. By this estimate the pump before the redesign already met it, yet bench agree's start
check at ss found 0.118 rad off once the junction started settled (doc/agree.md, attempt 10): the estimate
does not account for that offset, which this page leaves open for the model side.

## Control window, power and size

The control window (benches/window.py: gm cell, pump up and dn into both outputs, within 10 % of
mid-window) is unchanged at every corner, since the gm cell bounds it: tt 0.165-0.445 V, ss 0.175-0.385 V,
ff 0.200-0.485 V, before and after. The pump's own 10 % range narrowed but still holds the window with
margin: before tt 0.085-0.595, ss 0.105-0.530, ff 0.085-0.635 V; after tt 0.125-0.560, ss 0.155-0.475,
ff 0.115-0.605 V (one DC sweep a corner, `window.sweep` with cells cp, bias and gmcell, 2026-12-21).

| figure | before | after |
|---|---|---|
| supply current, idle, outputs at 0.3 V (tt / ss / ff) | 44.5 / 44.9 / 51.6 uA | 577 / 597 / 666 uA |
| power at tt | 0.031 mW | 0.40 mW |
| transistors, fins (mv = 3.5, mz = 18) | 44, 14728 | 59, 14662 |
| capacitors | 2 pF (two 1 pF) | 3.5 pF (1 + 1 + 1 + 0.5 pF) |

Steering keeps (mv + mz) units flowing from vdd through the dummy node into the sinks all the time: about
23 uA a unit, so the power follows mv + mz. The architecture's budget for the pfd, dzd, pump and reference
divide-by-2 together is 0.3 mW; the steered pump alone takes 0.40 mW at mv = 3.5, mz = 18. The pump now
delivers I W without a 35 ps dead zone, so the frequency loop may need fewer units; the model side resizes
mv and mz from these tables. The loop deck gains 15 devices (about 3 % of its cost).
