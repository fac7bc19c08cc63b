# The frequency loop's charge pump: charge per passed pulse and idle currents

Design review H11 found that the pump enters the model as DC current times pulse width, and H12 that the
idle pump leaks about 24 nA into the Rz-Cz junction at ss, 105 C. This page gives what the pump charge
deck measured on the pump before and after its redesign by current steering (blocks/cp.sp).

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
| `python3 benches/cp_charge.py --corner C --dir DIR` (or `make pumpq CORNER=C`) | both tables into DIR, 40-50 s of one core |
| `python3 -m unittest tests/test_cp_charge.py` | the reader's known answers (in `make test`) |
| `benches/plot_pumpq.py OUT.png I_A LABEL=DIR ...` | charge into vctl against width at the middle level |

A maximum step of 10 ps instead of 20 ps moved no charge over 1 fC by more than 1.5 % (0.02 fC), at tt,
0.305 V (deck of commit 4a153c2 with tmax edited, cp.sp of commit 562af77, 2026-12-21).

## The steered pump

Every mirror (the same 4-stacks as before, mv and mz units of about 23 uA) runs all the time. A PMOS pair
at each source's drain and an NMOS pair at each sink's drain steer its current into the output or into
the dummy node dum; an amplifier (PMOS pair, NMOS sink stage, 1 pF on dum, Miller-compensated from its
first stage to dum) holds dum at z. The stacks' nodes never move, and an idle output sees only off switches whose gates sit past their sources by about
vdd - vctl or vctl. The switch drivers taper from the same input gates as before (4 fins on upg, 1 on
dng), their first inverter skewed low (rvt pull-up, slvt pull-down).

## Charge per passed pulse

Runs: `python3 benches/cp_charge.py --corner C --dir build/cpq/old-C` on the deck of commit 4a153c2 with
cp.sp of commit 438c9d0 (before), and the same on cp.sp of commit 562af77 (after), 2026-12-21. q/IW is the
charge over the DC current at the same vctl (benches/window.py's sweep) times the measured width. Middle of
the control window; up is charge into vctl, dn charge out of it.

| corner | width (ps) | before: up, fC (q/IW) | before: dn | after: up | after: dn |
|---|---|---|---|---|---|
| tt, 0.305 V | 16 | 0.00 (0.00) | -0.19 (-0.15) | 1.53 (1.25) | 1.56 (1.24) |
| | 21 | 0.00 (0.00) | -0.12 (-0.08) | 1.99 (1.26) | 2.03 (1.25) |
| | 36 | 0.70 (0.25) | 0.07 (0.02) | 3.22 (1.16) | 3.29 (1.16) |
| | 51 | 4.41 (1.11) | 3.29 (0.82) | 4.35 (1.11) | 4.52 (1.12) |
| | 121 | 9.03 (0.95) | 7.78 (0.81) | 9.57 (1.03) | 9.80 (1.03) |
| | 201 | 13.33 (0.85) | 11.50 (0.72) | 15.41 (0.99) | 15.69 (0.99) |
| ss, 0.280 V | 15 | 0.00 (0.00) | -0.10 (-0.09) | 0.00 (0.00) | -0.00 (-0.00) |
| | 20 | 0.00 (0.00) | -0.04 (-0.03) | 1.91 (1.20) | 2.01 (1.24) |
| | 36 | 0.65 (0.23) | 0.15 (0.05) | 3.46 (1.19) | 3.61 (1.22) |
| | 51 | 3.61 (0.89) | 1.79 (0.44) | 4.68 (1.13) | 4.86 (1.16) |
| | 121 | 9.69 (1.01) | 7.86 (0.82) | 10.12 (1.04) | 10.33 (1.04) |
| | 201 | 14.51 (0.91) | 12.17 (0.76) | 16.15 (1.00) | 16.38 (1.00) |
| ff, 0.3425 V | 12 | 0.00 (0.00) | -0.38 (-0.35) | 1.14 (1.12) | 1.13 (1.07) |
| | 16 | 0.00 (0.00) | -0.20 (-0.13) | 1.75 (1.22) | 1.81 (1.21) |
| | 36 | 2.20 (0.68) | 0.73 (0.22) | 3.48 (1.10) | 3.69 (1.13) |
| | 51 | 5.12 (1.11) | 4.47 (0.95) | 4.74 (1.06) | 4.99 (1.07) |
| | 121 | 9.46 (0.86) | 8.24 (0.74) | 10.52 (0.99) | 11.08 (1.00) |
| | 201 | 13.88 (0.76) | 11.97 (0.65) | 16.94 (0.96) | 17.82 (0.97) |

From 15 ps on, the junction's q/IW lies within 0.99-1.08 of vctl's at every level and corner (the
tables in each run folder). Figure: doc/pump_charge_tt.png (`benches/plot_pumpq.py doc/pump_charge_tt.png 77.2e-6
"rail switches (438c9d0)=build/cpq/old-tt" "steered (562af77)=build/cpq/new7-tt"` on those runs,
2026-12-21).

Before the redesign the pump passed nothing below about 35 ps: its switch drivers (a 4-fin inverter for
up, 1 then 4 fins for dn) drive 258 fins of switch gates, so a short pulse never closed the switches. Above
that, q/IW wandered from 1.11 to 0.65 with width, the dn side 10-50 % below the up side, and each pulse
left a tail: the first dn comparisons after the 200 ps up pulse still took 0.33-0.38 fC into vctl (the
negative dn charges at 7-16 ps). The deck did not reproduce H11's 4.0 mV against 1.6 mV for a 50 ps pulse:
with the detector's drive the 50 ps charge was 0.44-1.11 of I W; what it shows is the dead zone and the
width dependence. After the redesign the charge is I W plus 0.3-0.6 fC from the first width that passes to
80 ps and within 8 % of I W at 200 ps (q/IW 0.93-1.29 over every level and corner), with nothing carried
into the next comparison; the up and dn charges of one width agree within 7 % at the middle level and
within 13 % at the upper quarter, where the up current has less headroom. The first
width that passes is 16 ps at tt, 20 ps at ss and 12 ps at ff; below it the detector's drive leaves a runt
(0.52 V peak for 9.5 ps at tt) that moves nothing.

## Flags against charge (review H9)

The dead-zone flags set from a passed pulse about 3 ps beyond the window's edge. A pulse that sets a flag
and moves no charge lets the frequency loop park on the window's edge. A scratch copy of
benches/dzd_deadzone.sp (not kept) integrated the pump's current into its output source over each
comparison (that deck ties vctl and z to one source, so the charge is both outputs' sum), narrow window,
leads in 1 ps steps, 2026-12-21:

| pump | corner | up: flag sets at | up: charge there | dn: flag sets at | dn: first lead with charge |
|---|---|---|---|---|---|
| 7f64b26 (first driver lvt) | tt | 15.0 ps | 0.9 fC | 13.1 ps | 16.2 ps (6.8 fC) |
| 7f64b26 | ss | 19.0 ps | 0.01 fC (7.2 fC at 20 ps) | 17.3 ps | 20.2 ps (7.0 fC) |
| 9e96e49 (first driver skewed) and 81b409d | tt | 15.0 ps | 8.5 fC (5.2 fC from 14.0 ps) | 13.1 ps | 14.3 ps (3.9 fC) |
| 9e96e49 and 81b409d | ss | 19.0 ps | 11.0 fC (7.1 fC from 18.1 ps) | 17.3 ps | 18.2 ps (7.5 fC) |

Both commits gave the same figures to 0.02 fC. With the skewed first inverter the up side moves charge a
picosecond before its flag sets, and the dn side leaves a band of about 1 ps (tt 13.1-14.3 ps, ss 17.3-18.2 ps) where adn sets with no charge. The
dead-zone figures move by at most one ladder step with the new pump (see below).

## Idle currents

Signed, positive into the node (nA), both inputs low, from the same runs as the charge.

| corner | vctl (V) | before: into vctl | before: into z | after: into vctl | after: into z |
|---|---|---|---|---|---|
| tt | 0.235 / 0.305 / 0.375 | 0.100 / 0.081 / 0.042 | 0.553 / 0.452 / 0.257 | -0.002 / -0.004 / -0.007 | -0.007 / -0.014 / -0.033 |
| ss | 0.2275 / 0.280 / 0.3325 | 4.52 / 4.43 / 4.28 | 23.79 / 23.41 / 22.57 | -0.069 / -0.008 / 0.037 | -0.349 / -0.031 / 0.195 |
| ff | 0.2712 / 0.3425 / 0.4138 | 0.014 / -0.012 / -0.083 | 0.105 / -0.023 / -0.390 | -0.003 / -0.008 / -0.014 | -0.012 / -0.033 / -0.068 |

At ss, 105 C the leak into z fell 68-750 fold (at least 68 over the three levels) and into vctl 66-580 fold.

## Static phase offset at ss, 105 C

Estimate: the total idle current into vctl and z times T_ref = 4 ns, over |K_d|. At ss the search picks
band 15 for N = 20, 4 bands above band_typ(20) = 11; the trim index saturates at +3, where rtl/blu_trim.svh
gives pw = 4, so |K_d| = 7.768 fC/rad (kd_c_per_rad_pw4 of the committed ss tables, tests/cases/tables/ss).

| pump | lower quarter | middle | upper quarter |
|---|---|---|---|
| before | 28.32 nA: 0.0146 rad | 27.84 nA: 0.0143 rad | 26.85 nA: 0.0138 rad |
| after | -0.418 nA: -0.00022 rad | -0.039 nA: -0.00002 rad | 0.231 nA: 0.00012 rad |

The aim is 0.025 rad. By this estimate the pump before the redesign already met it, yet bench agree's start
check at ss found 0.118 rad once the junction started settled (doc/agree.md, attempt 10): the estimate does
not account for that offset, which stays open for the model side.

## Control window, dead zone, power and size

The control window (benches/window.py: gm cell, pump up and dn into both outputs, within 10 % of
mid-window) is unchanged at every corner, since the gm cell bounds it: tt 0.165-0.445 V, ss 0.175-0.385 V,
ff 0.200-0.485 V, before and after. The pump's own 10 % range narrowed but still holds the window: before
tt 0.085-0.595, ss 0.105-0.530, ff 0.085-0.635 V; after tt 0.125-0.560, ss 0.155-0.475, ff 0.115-0.605 V
(`window.sweep` with cells cp, bias and gmcell, cp.sp of 7f64b26 and again of 9e96e49 with the same
figures). The fixed 0.20-0.50 V sweep of benches/fll_cp.sp (`python3 benches/blockdecks.py --corner C
fll_cp`) shows where the headroom went: at ss the up current falls 13.8 % at 0.50 V, beyond the window's
top (before: 4.8 %); 6 fins a unit in the PMOS switches instead of 4 gave 9.5 % but passed a 20 ps up pulse
at ss at half its charge, so 4 were kept.

The dead-zone deck with the steered pump (`python3 benches/dzd_deadzone.py --corner C --dir DIR`,
2026-12-21) moved no figure by more than one step of its fine ladder (0.5 ps narrow, 1 ps wide) from
doc/deadzone.md; the pump's input gates are the same fins as before:

| figure (ps) | tt, doc/deadzone.md | tt, 7f64b26 | tt, 9e96e49 | ss, doc/deadzone.md | ss, 9e96e49 |
|---|---|---|---|---|---|
| narrow up / dn | 11.50 / 10.55 | 11.50 / 10.55 | 11.50 / 10.55 | 14.52 / 13.08 | 15.02 / 13.08 |
| flag min up / dn (narrow) | 3.01 / 2.55 | 3.01 / 2.55 | 3.01 / 2.55 | 4.47 / 3.73 | 3.97 / 3.72 |
| wide up / dn | 215.70 / 215.16 | 215.70 / 215.16 | 216.80 / 215.16 | 217.77 / 216.28 | 217.77 / 216.17 |
| flag min up / dn (wide) | 3.12 / 3.00 | 3.12 / 3.00 | 3.00 / 3.00 | 4.04 / 3.90 | 4.04 / 4.01 |

| figure | before | after |
|---|---|---|
| supply current, idle, outputs at 0.3 V (tt / ss / ff) | 44.5 / 44.9 / 51.6 uA | 577 / 597 / 666 uA |
| power at tt | 0.031 mW | 0.40 mW |
| transistors, fins (mv = 3.5, mz = 18) | 44, 14728 | 59, 14662 |
| capacitors | 2 pF (two 1 pF) | 3.25 pF (1 + 1 + 1 + 0.25 pF) |

Steering keeps (mv + mz) units flowing from vdd through dum into the sinks all the time: about 23 uA a
unit, so the power follows mv + mz. The architecture's budget for the pfd, dzd, pump and reference
divide-by-2 together is 0.3 mW; the steered pump alone takes 0.40 mW at mv = 3.5, mz = 18. It now
delivers I W without a 35 ps dead zone, so the frequency loop may need fewer units; the model side resizes
mv and mz from these tables. The loop deck gains 15 devices (about 3 % of its cost).

## The dummy node after long pulses

During a pulse the steered currents leave dum, which Cdum holds and the buffer refills (its PMOS source
gives about 2 units). A scratch copy of benches/cp_charge.sp (not kept) with other widths read dum - z
1 ns before the next pulse, at the middle level, 2026-12-21:

| pulses | cp.sp | tt | ss | ff |
|---|---|---|---|---|
| 200, 300 and 500 ps, each followed by 50 ps ones | 9e96e49 (0.5 pF from the amplifier's output to vss) | - | -17 to +40 mV | - |
| the same | 562af77 (0.25 pF Miller) | -4 to +15 mV | -8 to +10 mV | -26 to +29 mV |
| 1 ns up, 3 ns up, 1 ns dn, 3 ns dn | 562af77 | - | -44 mV after 1 ns up; after 3 ns dn +207, +137, +50, +14 mV in the next comparisons | - |

After the 3 ns up pulse z stands at 0.54 V, above ss's window (0.385 V), where the buffer's PMOS pair has
no headroom: dum stays 100 mV below z until z comes back. A pulse of a nanosecond or more (acquisition)
thus leaves the next few comparisons' charge off by the dum error times the drain nodes' capacitance.

## Bench model on the steered pump

`signoff sim signoff/blusampler.toml model --corner tt --out build/signoff-model-tt` (commit 98fc4d7,
2026-12-21, 500 s) measured every table again on this pump and ran the model, which still takes the pump as
DC current times width (the pump charge tables are not read yet): bandwidth 15.05-18.86 MHz, lock
0.68-0.736 us, relock 130.7 ns (up) and 141.4 ns (dn) at every N, jitter 2.51-2.85 ps. The project's last
sign-off gave 15.34-19.31 MHz and 126.7-218.2 ns at tt on the rail-switched pump.


## Charge against the model's passed pulse (review H11)

The model's passed pulse is the lead beyond the side's narrow window (dz_narrow_s, dz_narrow_dn_s); the
pump charge deck's width is the pulse at the pump's input at vdd/2, from its own driver pair. The two
differ most where the frequency loop works. benches/cp_lead.sp steps the lead through the dead-zone chain
(pfd, dzd and cp, as the dead-zone deck wires them) into the real filter, one lead a comparison, 24 leads a
side from 2 ps inside the window to 205 ps beyond it, one run a side, and reads each comparison's charge
into vctl and z less the idle current. benches/cp_lead.py puts each side on the lead less its own window,
interpolates onto the table's 20 widths (0.5-200 ps) and writes pumpq.csv and pumpidle.csv; bench model
makes its pump tables so, after the dead zones (benches/characterise.py), at about 11,000 time points a
level at tt (see "The deck on trap" and "Falls, windows and the operating point" below).

| command | what |
|---|---|
| `python3 benches/cp_lead.py --corner C --tables DIR [--levels mid] [--dir RUN] [--out DIR]` (or `make pumplead CORNER=C`) | both tables, the windows and control window from DIR/blocks.csv |
| `python3 benches/pump_tables.py --corner C --from DIR --out DIR2 --dir RUN` | pump.csv, pumpq.csv, pumpidle.csv and blocks.csv's pump keys again after a change to the pump alone; fails if the control window moves |
| `python3 -m unittest tests/test_cp_lead.py` | the reader's known answers (in `make test`) |

Both outputs' charge at tt, middle of the window, mv = 3.5, mz = 18 (`python3 benches/cp_lead.py --corner tt
--tables build/tab/tt --levels mid`, commit 3cdcbd9, windows from the tables of commit 868e856, 2026-12-21;
passed pulses as measured, within 0.1 ps of the heading), against the pump charge table read at the same
width, as the model read it until now:

| passed pulse (ps) | 2.0 | 2.5 | 3.0 | 4.0 | 10 | 20 | 50 | 120 | 205 |
|---|---|---|---|---|---|---|---|---|---|
| up, chain (fC) | 0.00 | 5.22 | 7.58 | 9.40 | 14.96 | 20.50 | 34.94 | 67.22 | 104.95 |
| up, pump charge table (fC) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 12.04 | 26.60 | 59.33 | 97.01 |

Once the detector passes anything, the pump's input already carries a pulse of about 10 ps, so the chain
moves 5 fC within half a picosecond of the window's edge, about ten times I W's slope there, and stays 6-11
fC above I W (481 uA for both outputs) from there to 205 ps. Figure: doc/pump_lead_tt.png
(`benches/plot_pumpq.py doc/pump_lead_tt.png 77.2e-6 "width at the pump's input (cp_charge,
868e856)=build/old-tt" "lead beyond the window (cp_lead, 90b147e)=tests/cases/tables/tt" --xlabel ...`,
charge into vctl, 2026-12-21; build/old-tt is the tt folder of commit 868e856).

## The deck on trap

Until commit 1db28ef the deck ran Gear at steps up to 20 ps, because trap had stopped the dead-zone deck on
the wide window's RC node. The narrow window does not keep that node still: on pulses of 160 and 205 ps
beyond the window it falls past its squaring inverter's threshold (xu reaches 0.54 and 0.70 V at tt), the
slow ramp on which trap's step grows until Newton fails (doc/deadzone.md, "Step marks"). The deck now runs
trap at steps up to 200 ps, with the dead-zone deck's step marks on every lead from 100 ps (a corner of Vmark,
a 0/1 V source into its own 1 kOhm, every 20 ps from 120 ps after the leading edge to 250 ps after the
lagging one) and a mark at each measure window's ends (since the fourth round, below, the windows end on
the sources' own corners). Nothing is added to the chain or the filter.

Three more things changed with it (by hand at tt, 0.305 V, unless stated; 2026-12-22):

| found | changed |
|---|---|
| At steps of 200 ps the pump's output current rings from step to step after each pulse (trap on stiff nodes, +-2.5 uA), and `meas ... integ` read some comparisons up to 0.69 fC (35 %) off, though a trapezoidal sum of the same points matched the 20 ps run | charges from running integrals (`integ()`) read at the marks; against the same deck at 20 ps every charge within 0.3 % |
| One side after the other, the up side's charge had raised the filter 31 mV by the dn side (0.3359 V at its first comparison), so the dn rows were measured there, and the dn side's first charges moved 1.4 % with the up side's leads (ff, 4 ps) | one run a side, each from the level |
| From 25 ps the charge runs straight in width (slope within 5 %) | 24 leads a side, not 25: 35 ps dropped (interpolated between 25 and 50 ps, within 0.5 %) |

Tried and dropped: steps up to 400 ps (trap stopped, "timestep too small" at xbias.enb); reltol 4e-3
(37 % fewer points; charges moved by up to 3.5 %, and the first passing leads' by 19 % (dn) and 100 % (up)); up and dn in
turn in one run (the filter stays at the level, but the first charges beyond the window followed the
other side's comparison before: +0.17 fC, 14 %, at 3 ps at ss, where the charge rises 2 fC a picosecond);
the filter's own hold between the sides in one run (trap stopped at a lone dz_clr edge in the 40 ns gap at
every corner); 160 ps dropped too (the 200 ps point moved 1.4 % at ss); -2 ps dropped (it moves no
charge, but the first passing lead follows the comparisons before it: 0.034 fC, 2.3 %, at ss).

Gear's damping shows at the first passing leads: at the same 20 ps steps Gear read 0.575 fC where trap
read 0.499 fC (dn, 3.45 ps). With trap alone (one run for both sides, 25 leads) the tables moved by up to
0.145 fC (10 %) within 6 ps of the window's edge (ss, dn, 5 ps) and by under 1 % from 13 ps on. The dn rows
moved further with one run a side, by 1.3-3.0 % at tt, 2.6-5.3 % at ss and 1.1-3.9 % at ff (the worst
level at each width from the first passing lead): they are now measured at their
level, where before they sat about 29 mV above it; the old dn rows agree within 0.6 % with the new ones
read 29 mV higher (tt and ss, middle level, 8, 20 and 50 ps). doc/cost.md, "Pump charge, dead zone and
noise: third round", has the run cost and every column's move at each corner.

## Falls, windows and the operating point

In the run-cost work's fourth round (Run cost of the block tables, "Pump charge, dead zone and noise: fourth
round") the deck kept its chain, leads, levels and step, and lost steps that measured nothing:

| change | why it holds |
|---|---|
| the lagging input falls with the leading one and dz_clr's rise, 4 ns after the leading edge, their ramps on dz_clr's corners | the falls do nothing in the pfd; apart, the three sources' six corners each restarted the step. The leads and charges of a run at tt, 0.305 V, up, agreed within 0.003 fC with the deck before |
| each comparison's window from dz_clr's rise before its leading edge to the next, not from 1 ns before it | the windows end on the sources' corners, so the step marks at 1 ns are gone; the pump is idle 4 ns after a pulse |
| the run ends at the last window's end (4 ns after the last leading edge), not 8 ns after it | nothing is read later |
| each level's operating point solved once (a 1 ps run, the .ic held) and given to both sides as a .nodeset | the sides' own operating points then take 4 Newton iterations instead of about 1,650 of gmin stepping (tt, 0.375 V); the charges moved by under 0.1 % |

The deck takes 86-87 % of the time points it took (33,183 against 38,330 at tt). Tried and dropped:
dz_clr's edges on the leading input's corners, as the dead-zone deck has them: the deck's dz_clr falls 10 ps
after the leading input starts to rise, the dead-zone deck's with it. Aligned, the deck saved another 6 % of
its points, but the leads at the pfd's pins moved by up to 0.1 ps and the first passing lead's charge
(2 ps) by +0.10 fC (+28 %, tt, 0.305 V, up): the two decks differ there, and the pump charge tables were
measured with the later dz_clr. Left as it is.

## Junction share cut to mz = 4

The frequency loop was sized again on the chain's charge (doc/relock.md): I_v stays at mv = 3.5 units and
I_z falls from 18 units to 4. Tables at mz = 4: `python3 benches/pump_tables.py --corner C --from
tests/cases/tables/C --out build/pt/C --dir build/ptrun-C`, blocks/cp.sp of commit 90b147e, 2026-12-21,
tt, ss, ff one after the other, 280-350 s each; the control window came out the same at every corner.

| figure | tt | ss | ff |
|---|---|---|---|
| I_v up / dn, mid-window (uA) | 77.2 / 79.1 | 80.3 / 81.6 | 88.3 / 91.7 |
| both outputs, 2.5 ps passed, up (fC, pumpq.csv) | 2.19 | 2.10 | 2.06 |
| both outputs, 20 ps passed, up / dn (fC, pumpq.csv) | 7.11 / 7.13 | 8.76 / 8.66 | 7.14 / 7.26 |
| idle into z, mid-window (nA) | -0.014 | -0.031 | -0.033 |
| supply current, idle, outputs at 0.3 V (uA; 577 / 597 / 666 at mz = 18) | 268 | 276 | 311 |

The supply figures come from a scratch operating-point deck (bias block on its own supply, both pump
inputs low, both outputs held at 0.3 V; cells of commit 90b147e, not kept). The pump now takes 0.19 mW at
tt; with the pfd, dzd and reference divide-by-2 the architecture's 0.3 mW budget for the group is
still to be checked.

## Flags against charge after the cut (review H9)

From the same mid-level runs, both outputs' charge at each passed pulse near the flags' minimum:

| corner | aup sets from | up: charge at 2.0 / 2.5 ps | adn sets from | dn: last lead without charge | dn: first with charge |
|---|---|---|---|---|---|
| tt | 3.01 ps | 0.83 / 2.25 fC | 2.55 ps | 3.05 ps | 3.45 ps (1.41 fC) |
| ss | 3.97 ps | 0.10 / 2.57 fC | 3.72 ps | 4.02 ps | 5.12 ps (3.18 fC) |
| ff | 2.49 ps | 1.20 / 2.11 fC | 2.47 ps | 3.12 ps | 3.62 ps (1.56 fC) |

The up side moves charge before aup sets at every corner. The dn side still leaves 0.5-1.4 ps of lead
where adn sets with no charge. In the model this band does not stall the loop: with dz_flag_min_dn_s raised
past it in copies of the tables (4.4 / 5.4 / 4.4 ps), the worst relock stays 173.7 / 173.7 / 177.8 ns at
tt / ss / ff, the same as on the tables themselves (`python3 model/tests/pumpscan.py build/fA 1,1`,
commit 90b147e). The dn flag gate was therefore left as it is.

## The model against one pulse (review H11's test)

benches/cp_step.sp now drives the pump through the same chain: one up and one dn comparison whose leads
pass 5, 20 and 120 ps beyond the narrow window, into the real filter at tt, 0.305 V; the model pumps over
the passed pulse from the leading edge plus the window to the lagging edge (model/tests/run_tests.cpp,
tests/cases/pumpstep/tt/deck.csv, made at 90b147e). Every judged step, vctl and z 1 ns and 6 ns after the
pulse, lies within 2.9 % of the deck's (limit 10 %); the worst is vctl 1 ns after the 120 ps up pulse,
46.99 mV against 48.38 mV (`make test`, 2026-12-21). The table and the step deck are separate runs of the
chain, the table at charge per comparison and the deck at the filter's voltages.
