# model/ — the event-driven loop model

A C++17 model of the closed loop around the Verilated `blu_ctrl` (architecture section 7). It reads one
corner's block tables, runs the loop event by event and prints the model's rows (bw_mhz, peaking_db,
lock_us, relock_ns). The logic's Verilator bench (tb/) drives the same loop through `sim.h`.

| file | what it holds |
|---|---|
| tables.h/.cpp | strict readers of the block tables; linear interpolation; the pump's charge beyond its DC current |
| loop.h/.cpp | the analog loop: reference, ring phase, filter, sampler and pulser, divider, PFD, dead zone, pump |
| sim.h, sim.cpp | `blu::Sim`: the loop around the Verilated `blu_ctrl` (API fixed; additions listed below) |
| measure.h/.cpp | phase transfer, -3 dB point and peaking, settling time |
| noise.h/.cpp | the ring's phase noise from its ISF and device noise; the loop's output phase noise and jitter by source |
| harness.h/.cpp | cold lock from reset release, the band search alone, relock after a reference step, the FLL's decay rate, pull-in from a phase error |
| blumodel.cpp | the binary of interfaces.md |
| trimgen.cpp | writes rtl/blu_trim.svh from the tables of every corner folder of a tables folder (tt required) |
| tests/run_tests.cpp | short tests with known answers (`make test`) |
| tests/noise_tests.cpp | the jitter estimate's tests with known answers (`make test`) |
| tests/cases.cpp | the design review's model cases (`make cases`) |
| tests/mksynth.py | synthetic tables for the tests (tests/cases/model/synth) |
| tests/mklean.py | lean search tables for the tests (tests/cases/model/lean), from tests/cases/tables |
| tests/mkideal.py | tests/cases/tables with pumpq.csv replaced by Q = I W from pump.csv, for sizing the FLL |
| tests/pumpscan.py | the worst relock and lock at each corner of a tables folder for each pump scale (`--points all`: every corner point, supply and temperature ends included) |

## Tables (one folder a corner, CSV with a header line)

| file | header | content |
|---|---|---|
| ring.csv | `band,vctl_v,freq_hz` | every band 0..15, vctl spanning 0..vdd; 0 Hz = stopped |
| detector.csv | `band,vctl_v,pw,phase_rad,charge_c` | charge into vctl in one reference cycle against the ring's phase at the hold edge, VCO radians from the lock point (-pi..pi, positive = ring early), for each band the loop runs at this corner; each band at one vctl_v on all its rows; the codes the loop runs and code 3 (bench model measures those; by hand, `--all-codes` measures every code 0..7, which model/trimgen needs). Rows in any order. A band or code the loop reaches and the tables lack stops the run. An early ring gives negative charge. |
| detector2.csv | `band,vctl_v,pw,phase_rad,charge_c` | the same bands and codes, each band at a second vctl_v at least 1 mV above or below its vctl_v in detector.csv |
| pump.csv | `vctl_v,i_up_a,i_dn_a,i_up_z_a,i_dn_z_a` | pump current magnitudes into vctl and into the Rz-Cz junction (DC sweep, both outputs at vctl_v) |
| pumpq.csv | `vctl_v,width_s,q_up_v_c,q_up_z_c,q_dn_v_c,q_dn_z_c` | charge one passed pulse moves into vctl and into the junction, positive in each pump's own direction (up into the node, dn out of it), idle charge removed; at least two vctl levels, each with the same number of widths (at least two); width_s is the passed pulse, the lead beyond the side's narrow window (benches/cp_lead.py) |
| pumpidle.csv | `vctl_v,i_idle_v_a,i_idle_z_a` | the idle pump's currents into vctl and into the junction, signed, positive into the node |
| blocks.csv | `name,value` | vdd_v f_ref_hz rz_ohm cz_f cp_f vmid_v vctl_lo_v vctl_hi_v dz_narrow_s dz_narrow_dn_s dz_wide_s dz_flag_min_up_s dz_flag_min_dn_s div_delay_s div_first_edges div_first_extra_s r2_delay_s pul_start_s t_inv_s hold_ohm temp_c corner |

Every key is required and none has a default (design review H9): each is measured at the corner by
benches/characterise.py. dz_narrow_s and dz_narrow_dn_s are the narrow window on the up and dn sides;
dz_flag_min_up_s and dz_flag_min_dn_s the passed pulse (the lead beyond that side's narrow window) that
sets aup and adn, from the dead-zone deck benches/dzd_deadzone.sp (comparisons at 125 MHz, r and d through
real drivers, the bias block; 0.5 ps steps near the narrow edges, 1 ps near the wide ones). The wide window
is one value, the up side's; blocks.csv also carries the dn side's (dz_wide_dn_s), which the model does not
read, nor det_vctl_v and det2_vctl_v (each band's vctl is in the detector tables).
A missing file or key, a wrong header, a short line, a non-numeric or non-finite field, a band or code
without two points, a band outside 0..15 or a code outside 0..7, a band whose vctl_v changes between its
rows, a band or code in one detector table and not the other, a band's two vctl_v less than 1 mV apart, a
ring band that does not span 0..vdd, or a vctl level of pumpq.csv with fewer widths than another stops the
model with the file and line. No band stands in for another.

The full mode (the figures for each N, and `--pn`) also reads the noise tables that benches/ringnoise.py
writes; a missing or garbled one stops it the same way, before any lock:

| file | header | content |
|---|---|---|
| isf.csv | `node,x_rad,q_c,dphi_rad` | the ring's kicks: run p1, p1x2 (twice the charge), n1, vt; phase of the kick (0 at the rising crossing of p1 - n1), signed charge, the phase step it left (positive = earlier); at least 8 a run |
| ringnoise.csv | `node,x_rad,device,white_a2hz,flicker_a2` | each device's noise current into each held node (p1..n3, vt) at each bias point: white density and the 1/f coefficient (density = flicker_a2 / f); every node at the same bias points, at least 8 |
| detnoise.csv | `f_hz,s_a2hz` | the gm cell's output noise current with its pulse on, rising frequency, at least 4 points |
| noiseop.csv | `name,value` | f_osc_hz, cap_p1_f, swing_p1_v, gm_s (the gm cell's transconductance), ch_f (the capacitance at sp while held), and what the decks report |

## Equations

Ring phase in cycles, an integer at each ring rising edge (the edge the divider counts):
dphi/dt = f(band, vctl) * k_ring * (1 + drift), f interpolated in ring.csv (or a forced frequency).

Filter, exact between events for constant currents (Simpson's rule for the phase over steps of at most
50 ps, 10 ps during a pulse, 5 ps with the pump on):

    Cp dvctl/dt = I_v - (vctl - vz)/Rz
    Cz dvz/dt   = I_z + (vctl - vz)/Rz - hold * (vz - vmid)/R_hold

Pump (design review H11, H12). While idle it drives its idle currents, I_v = i_idle_v(vctl) and
I_z = i_idle_z(z). While a passed pulse lasts it drives the DC currents of pump.csv, vctl's looked up at
vctl and the junction's at z (each output's compliance is its own node's). As a pulse of width w ends, the
rest of the measured charge enters each node at once:

    E_i(w) = Q_i(w') - (I_on(v_i) - I_idle(v_i)) w',   w' = min(w, w_max,i)     (up; dn: I_on + I_idle)
    E(w, v) linear in v between the levels v_i
    vctl += s E_v(w, vctl_on) / Cp,   z += s E_z(w, z_on) / Cz,   s = +1 up, -1 dn

with Q_i the table's charge of that pump and output at level v_i, linear in width, and vctl_on, z_on the
nodes' voltages as the pulse began. So one pulse moves Q(w) + I_idle w in all, as the deck measured it, and
the filter sees the DC current over the pulse and the inner nodes' charge at its end. Beyond a level's
longest width E_i stays E_i(w_max): the inner nodes have settled and the DC current carries the rest. Below
its shortest width E_i falls linearly to 0 at w = 0. Beyond the end levels E is the end level's, while the
DC current still follows pump.csv over 0..vdd. `--pump-scale IV IZ` multiplies every current and charge of
that output, the idle ones too (the unit counts mv and mz of the pump scale all of them).

Sampler and pulser: at each reference rising edge with pul_en, theta = 2 pi rem(phi, 1) and
Q = detector(band, pw, theta) (periodic in theta), delivered as Q/w into vctl from pul_start_s for
w = (2 + pw) t_inv. Q = Q1 + w_v (Q2 - Q1), w_v = (vctl - v1) / (v2 - v1) clamped to 0..1, with Q1, v1 the
band's curve and vctl_v in detector.csv and Q2, v2 in detector2.csv: the sampled swing follows the ring's
current, so the charge depends on where vctl sits.

Divider: from div_rst's fall at phi_r, div_out rises when phi reaches floor(phi_r) + div_first_edges, plus
div_first_extra_s; then every 2N ring edges plus div_delay_s (plus the R1 sweep's extra delay); it falls
N ring periods later and at once when div_rst rises.

Reference divide-by-2: toggles at each reference rising edge while pfd_rst is low; its rise reaches the PFD
r2_delay_s later. PFD: tri-state, pairing whichever edge comes first after reset. Dead zone: the pump runs
from t_dz after the leading edge (dz_narrow_s for up, dz_narrow_dn_s for dn, or dz_wide_s) until the lagging
one, a passed pulse as above. aup is set once
the up pump has been on dz_flag_min_up_s (at once when it is 0), adn likewise with dz_flag_min_dn_s; both
are cleared at dz_clr's rising edge unless the pump is on, and has been on that long, at that moment.

Output timing error at reference edge k: e_k = -(phi(t_k) - sum N - c) / (N f_ref), c a whole number of
VCO periods fixed at the first edge (or after `tie_zero`); negative = output early.

Transfer: the reference edges move by a sin(2 pi f t) (a = 2 ps); after max(400 ns, one period) the
output's delay e_k + d_k and the input delay d_k are fitted over whole periods; H = D_out/D_in (output
phase over input phase x N). bw_mhz: the first -3 dB crossing above the peak on a 12-a-decade grid from 1
to 100 MHz, refined by bisection; peaking_db: the greatest gain, refined by golden section; nan when there
is no crossing below 100 MHz or no lock.

lock_us: reset release to the time when lock is high for good and |e - e_final| <= 0.1/(N f_ref) for good
(e_final: the mean over the last 100 ns; the run goes on 1.5 us after lock rises). relock_ns: the same from
the first reference period at f_ref (1 +- 1 %), each sign from a fresh lock, and the worse of two steps: the
first new period starting at a reference edge where the divide-by-2 feeding the PFD rises, or one reference
period later (the FLL compares once every two reference periods). inf when lock is low at the end.

Jitter (noise.h; estimates from simulated sensitivities and device noise, not a noise transient). The
ring: g_n(x) = dphi/dq of node n (isf.csv; p2, p3 = p1 shifted by -4 pi/3, -2 pi/3, likewise n2, n3
from n1), and for each device d its current into the held nodes at the bias points x_j. A device at two
nodes drives one current out of one and into the other, so g_d = g_a - g_b with the larger node's current;
otherwise each node counts alone. With W_d(x) its white density and F_d(x)/f its 1/f density:

    L_ring(f) = (a_w / f^2 + a_f / f^3) (f_c / f_osc)^2
    a_w = sum_d mean_j[g_d^2 W_d] / (8 pi^2)              (Gamma_rms^2 i^2/df / (8 pi^2 q_max^2 f^2))
    a_f = sum_d (mean_j[g_d sqrt(F_d)])^2 / (8 pi^2)      (through each device's own Gamma_dc)

(f_c / f_osc)^2 carries the kicks' operating point (the detector's band and vctl) to another N: a band with
less capacitance runs the same current, so q_max falls as 1/f. Gamma_rms and Gamma_dc are p1's, with
q_max = cap_p1_f x swing_p1_v; the flicker corner is a_f / a_w.

The loop at the locked band, pw and vctl of each N: K_q = dQ/dtheta of the band's detector tables (with
the vctl interpolation above) at its falling zero nearest 0, K_v the ring table's slope, w the
code's pulse width, tau = pul_start_s + w/2:

    G(s) = -K_q f_ref Z(s) 2 pi K_v / s e^(-s tau),   Z = (1 + s Rz Cz) / (s (Cz + Cp) (1 + s Rz Cz Cp / (Cz + Cp)))
    L_out = |1/(1+G)|^2 L_ring + |G/(1+G)|^2 (N^2 L_ref + L_det) + |2 pi K_v T_n / (s (1+G))|^2 4kT Rz / 2
    L_det = (gm w)^2 2kT/C_h / K_q^2 / f_ref + (d S_w + d^2 S_f / f) / (2 (K_q f_ref)^2),  d = w f_ref
    T_n = Cz / (Cz + Cp + s Rz Cz Cp)

L_ref = -150 dBc/Hz; the gm cell's S_w + S_f/f is fitted to detnoise.csv (weighted least squares). Each
term is integrated from 10 kHz to 100 MHz with meas/jitter's integrator (a power law between 100 points a
decade), jitter = sqrt(2 int L) / (2 pi N f_ref), and jitter_ps is the root sum of squares of the four.
jitter_h_bw_mhz_nN is this H's -3 dB point, beside the model's measured bw_mhz_nN.

Pull-in (review H17): on a locked loop every reference edge from the next but one comes step_rad VCO radians
later (positive: the ring leads) and vctl and the junction move by fast_frac f / K_v; the phase at each
hold edge, -2 pi N f_ref (e_k - e_lock), is recorded. pull_in_time is the time from the first stepped edge
until |phase - final| <= tol for good, final the mean over the last 100 ns; case H17 takes tol = 0.1 rad.

FLL speed (architecture section 2): decay = I_v Rz K_v / 4N, I_v the pump's mean of up and down at the
locked vctl, K_v the ring table's slope there.

## Commands

    make -C model                      # blumodel, trimgen (Verilates ../rtl/*.sv; g++ -O2)
    make -C model test                 # short tests; closes with "N passed, M failed"
    make -C model cases                # R1 R5 R9 S1 S2 R7/S3 H17 at tt, ss, ff of CASE_TABLES
    make -C model pullin               # H17 alone on tests/cases/tables: pull-in from 0.6 rad, gate 30 ns
    make -C model trim                 # rtl/blu_trim.svh from every corner folder of tests/cases/tables
    make -C model lib BUILD=DIR VFLAGS=--coverage-line   # the library for another bench

    model/blumodel --tables DIR [--n N]... [--pump-scale IV IZ] [--seed S]
    model/blumodel --tables DIR --state N
    model/blumodel --tables DIR --search N
    model/blumodel --tables DIR --step N [--step-ps 10] [--at-ns 5] [--for-ns 150]
    model/blumodel --tables DIR --pn N      # L by source after lock at N (benches/plot_pn.py)

`--step` prints `e t_s e_s` at each reference edge; t = 0 is a reference rising edge of the locked loop and
the edges due from at_ns on come step_ps later. `--pump-scale` multiplies the pump tables' vctl and
junction currents and charges (FLL sizing). Besides the five rows for each N, blumodel prints bw_mhz_nN, peaking_db_nN,
lock_us_nN, relock_up_ns_nN, relock_dn_ns_nN (the worse edge), relock_up_r2rise_ns_nN,
relock_up_r2fall_ns_nN, relock_dn_r2rise_ns_nN, relock_dn_r2fall_ns_nN (each edge), band_nN, pw_nN,
lock_held_bw_nN and fll_decay_per_us_nN, and once dz_flag_min_up_ps and dz_flag_min_dn_ps. For the jitter it
prints jitter_ps (a row for each N), ring_gamma_rms, ring_gamma_dc, ring_flicker_corner_hz and ring_l1m_dbc
once, jitter_ps_nN, jitter_ring_ps_nN, jitter_det_ps_nN, jitter_rz_ps_nN, jitter_ref_ps_nN and
jitter_h_bw_mhz_nN, after a line starting '# jitter:' that says they are estimates (benches/model.py passes
lines starting '# ' through).

## The band search alone (`--search N`)

`--search N` runs the Verilated blu_ctrl from reset release through the band search and the trim, and stops
at the reference edge where the logic leaves them (for ALIGN, or FAIL) with band and pw set. It prints
search_band, search_pw, search_cal_fail, search_steps, search_band_stepK and search_count_stepK for each
step K (the band counted and the divider's count, CNT0..CNT4), search_us (reset release to the end of the
trim) and runtime_s. Bench loop takes its codes from it (doc/loop.md).

While the logic searches it holds the filter (hold on, pfd_rst high, pul_en off), so only the ring's
frequency near vmid, the filter held at vmid and the divider's timing count; the mode reads only those:

| table | what it reads |
|---|---|
| blocks.csv | f_ref_hz, vmid_v, rz_ohm, cz_f, cp_f, hold_ohm, div_first_edges, div_first_extra_s, div_delay_s; every one required |
| ring.csv | any of the bands, each with one point or more; one point is the same frequency at every vctl (a band measured at vmid alone) |

The readers are the full mode's: a missing key, a wrong header or a garbled, short or non-finite line stops
the model with exit 1. A band the search reaches and ring.csv lacks stops it with exit 3 and the line
`need_band = b`, before the loop uses that band; the caller measures it and runs again. A search that
releases the PFD or the pulser before it stops is an error. The run takes about 0.5 us of loop time and
0.01-0.03 s.

The search starts from the logic's reset values from t = 0 (band 7, the PFD and divider held). The full
mode does not: Verilated flops start at 0 and take an asynchronous reset only on a falling edge, so there
the outputs read 0 (band 0, PFD and divider released) until the first reference edge, 2 ns in. That moves
the ring's phase at the divider's release, which moves a count on its threshold: on the committed ff tables
at N = 17, band 0 counts 8 here and 7 in `--state`, which then locks on band 1. The other fourteen corner and
N pairs of tests/cases/tables give the same band and pw in both modes, and on the lean copies (`--state` runs
on copies whose detector tables hold their one band's curves at every band, as `make test` makes them).

## Sim additions (sim.h)

| method | purpose |
|---|---|
| `SimOptions::v_start` | vctl and the junction at start |
| `SimOptions::search_only` | tables read by load_search_tables; the logic in reset from t = 0 |
| `peek_reg(a)` | rdata for address a without a clock |
| `set_ref_delay(s)` | every later reference edge s later |
| `set_pump_scale(iv, iz)` | pump currents scaled |
| `run_ref_edges(n)` | advance through n reference rising edges |
| `hold() div_rst() pfd_rst() aup() adn()` | more of the loop's pins |
| `pump_events()` | dead-zone openings since start |
| `t_last_ref()`, `tie_zero()` | last reference edge; restart the timing error's offset |
| `loop()`, `tables()` | the analog loop and its tables |

## Results on the synthetic tables

`model/blumodel --tables tests/cases/model/synth/CORNER --n 16 --n 20`, commit 8279fc0, 2026-12-21: pump
80 uA into vctl and 420 uA into the junction at typical, 1 ps flag minimum on both sides, the
rtl/blu_trim.svh of that commit (made from tests/cases/tables, so pw is not the synthetic tables' own
trim); relock_ns is the worse of the two step edges (each corner runs in 0.6-0.9 s):

| corner | N | band | pw | bw_mhz | peaking_db | lock_us | relock_ns +1 % | relock_ns -1 % |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 6 | 3 | 18.3 | 1.10 | 0.74 | 131 | 149 |
| tt | 20 | 9 | 3 | 23.9 | 0.93 | 0.75 | 150 | 158 |
| ss | 16 | 9 | 3 | 17.5 | 0.89 | 0.70 | 143 | 166 |
| ss | 20 | 12 | 4 | 29.2 | 0.66 | 0.70 | 143 | 166 |
| ff | 16 | 3 | 2 | 14.6 | 1.71 | 0.76 | 154 | 182 |
| ff | 20 | 6 | 2 | 18.3 | 1.46 | 0.76 | 194 | 182 |

Every N (17-19 too) and both signs stay within 131-194 ns; doc/relock.md has the attempts that led there,
how the figure moves with the pump's currents, and the figures on the measured tables.

## FLL sizing (S2)

The FLL compares once every 8 ns. Per comparison its proportional step is I_v Rz K_v / f and its integral
step (I_v + I_z) K_v T_cmp / (f Cz); both near 1 make it dead-beat, which 80 uA into vctl and 420 uA into the
junction give on the synthetic tables (0.92-1.01 and 0.6-1.0 over the corners; decay I_v Rz K_v / 4N = 55-65
per us). With more proportional gain at ss the dead-zone FLL creeps onto the narrow window's edge and every
shrinking pulse sets the flag; with less it is too slow for the count (doc/relock.md, scan). Both currents
can be scaled with `--pump-scale IV IZ`. fll_decay_per_us reads the DC currents of pump.csv, not the charge
per pulse. On the rail-switched pump's charge tables no scale relocked at every N (it passed nothing under
about 25 ps). The steered pump's charge against lead, through pfd, dzd and cp, rises 5-8 fC within a
picosecond of the window's edge; on it only a small junction share relocks, and mz = 4 with mv = 3.5 gives
111-178 ns at every corner and N, with 10 % more I_v missing (doc/relock.md, the charge against lead).

These tables are made up (tests/mksynth.py); the model's rows come from the tables that benches/model.py
measures at each corner. They hold no noise tables, so the full mode now stops on them at isf.csv (the
table above was made before the jitter); tests/cases/tables holds noise tables for each corner.
