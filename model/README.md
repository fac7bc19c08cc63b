# model/ — the event-driven loop model

A C++17 model of the closed loop around the Verilated `blu_ctrl` (architecture section 7). It reads one
corner's block tables, runs the loop event by event and prints the model's rows (bw_mhz, peaking_db,
lock_us, relock_ns). The logic's Verilator bench (tb/) drives the same loop through `sim.h`.

| file | what it holds |
|---|---|
| tables.h/.cpp | strict readers of the four tables; linear interpolation |
| loop.h/.cpp | the analog loop: reference, ring phase, filter, sampler and pulser, divider, PFD, dead zone, pump |
| sim.h, sim.cpp | `blu::Sim`: the loop around the Verilated `blu_ctrl` (API fixed; additions listed below) |
| measure.h/.cpp | phase transfer, -3 dB point and peaking, settling time |
| harness.h/.cpp | cold lock from reset release, relock after a reference step, the FLL's decay rate |
| blumodel.cpp | the binary of interfaces.md |
| trimgen.cpp | writes rtl/blu_trim.svh from the three corners' tables |
| tests/run_tests.cpp | short tests with known answers (`make test`) |
| tests/cases.cpp | the design review's model cases (`make cases`) |
| tests/mksynth.py | synthetic tables for the tests (tests/cases/model/synth) |

## Tables (one folder a corner, CSV with a header line)

| file | header | content |
|---|---|---|
| ring.csv | `band,vctl_v,freq_hz` | every band 0..15, vctl spanning 0..vdd; 0 Hz = stopped |
| detector.csv | `pw,phase_rad,charge_c` | charge into vctl in one reference cycle against the ring's phase at the hold edge, VCO radians from the lock point (-pi..pi, positive = ring early); every code 0..7. An early ring gives negative charge. |
| pump.csv | `vctl_v,i_up_a,i_dn_a,i_up_z_a,i_dn_z_a` | pump current magnitudes into vctl and into the Rz-Cz junction |
| blocks.csv | `name,value` | vdd_v f_ref_hz rz_ohm cz_f cp_f vmid_v vctl_lo_v vctl_hi_v dz_narrow_s dz_wide_s div_delay_s div_first_edges div_first_extra_s r2_delay_s pul_start_s temp_c corner; optional t_inv_s (one pulser delay, default 8 ps) and hold_ohm (hold switch, default 1 kOhm) |

A missing file or key, a wrong header, a short line, a non-numeric or non-finite field, a band or code
without two points, or a ring band that does not span 0..vdd stops the model with the file and line.

## Equations

Ring phase in cycles, an integer at each ring rising edge (the edge the divider counts):
dphi/dt = f(band, vctl) * k_ring * (1 + drift), f interpolated in ring.csv (or a forced frequency).

Filter, exact between events for constant currents (Simpson's rule for the phase over steps of at most
50 ps, 10 ps during a pulse, 5 ps with the pump on):

    Cp dvctl/dt = I_v - (vctl - vz)/Rz
    Cz dvz/dt   = I_z + (vctl - vz)/Rz - hold * (vz - vmid)/R_hold

Sampler and pulser: at each reference rising edge with pul_en, theta = 2 pi rem(phi, 1) and
Q = detector(pw, theta) (periodic in theta), delivered as Q/w into vctl from pul_start_s for
w = (2 + pw) t_inv.

Divider: from div_rst's fall at phi_r, div_out rises when phi reaches floor(phi_r) + div_first_edges, plus
div_first_extra_s; then every 2N ring edges plus div_delay_s (plus the R1 sweep's extra delay); it falls
N ring periods later and at once when div_rst rises.

Reference divide-by-2: toggles at each reference rising edge while pfd_rst is low; its rise reaches the PFD
r2_delay_s later. PFD: tri-state, pairing whichever edge comes first after reset. Dead zone: the pump runs
from t_dz after the leading edge (dz_narrow_s or dz_wide_s) until the lagging one; up sources I_up(vctl)
into vctl and I_up_z(vctl) into the junction, down sinks the same. aup/adn are set when the pump turns on
and cleared at dz_clr's rising edge unless the pump is on at that moment.

Output timing error at reference edge k: e_k = -(phi(t_k) - sum N - c) / (N f_ref), c a whole number of
VCO periods fixed at the first edge (or after `tie_zero`); negative = output early.

Transfer: the reference edges move by a sin(2 pi f t) (a = 2 ps); after max(400 ns, one period) the
output's delay e_k + d_k and the input delay d_k are fitted over whole periods; H = D_out/D_in (output
phase over input phase x N). bw_mhz: the first -3 dB crossing above the peak on a 12-a-decade grid from 1
to 100 MHz, refined by bisection; peaking_db: the greatest gain, refined by golden section; nan when there
is no crossing below 100 MHz or no lock.

lock_us: reset release to the time when lock is high for good and |e - e_final| <= 0.1/(N f_ref) for good
(e_final: the mean over the last 100 ns; the run goes on 1.5 us after lock rises). relock_ns: the same from
the first reference period at f_ref (1 +- 1 %), each sign from a fresh lock. inf when lock is low at the end.

FLL speed (architecture section 2): decay = I_v Rz K_v / 4N, I_v the pump's mean of up and down at the
locked vctl, K_v the ring table's slope there.

## Commands

    make -C model                      # blumodel, trimgen (Verilates ../rtl/*.sv; g++ -O2)
    make -C model test                 # short tests; closes with "N passed, M failed"
    make -C model cases                # R1 R5 R9 S1 S2 R7/S3 at tt, ss, ff of CASE_TABLES
    make -C model trim                 # rtl/blu_trim.svh from tests/cases/tables/{tt,ss,ff}
    make -C model lib BUILD=DIR VFLAGS=--coverage-line   # the library for another bench

    model/blumodel --tables DIR [--n N]... [--pump-scale IV IZ] [--seed S]
    model/blumodel --tables DIR --state N
    model/blumodel --tables DIR --step N [--step-ps 10] [--at-ns 5] [--for-ns 150]

`--step` prints `e t_s e_s` at each reference edge; t = 0 is a reference rising edge of the locked loop and
the edges due from at_ns on come step_ps later. `--pump-scale` multiplies the pump table's vctl and
junction currents (FLL sizing). Besides the five rows for each N, blumodel prints bw_mhz_nN, peaking_db_nN,
lock_us_nN, relock_up_ns_nN, relock_dn_ns_nN, band_nN, pw_nN, lock_held_bw_nN and fll_decay_per_us_nN.

## Sim additions (sim.h)

| method | purpose |
|---|---|
| `SimOptions::v_start` | vctl and the junction at start |
| `set_ref_delay(s)` | every later reference edge s later |
| `set_pump_scale(iv, iz)` | pump currents scaled |
| `run_ref_edges(n)` | advance through n reference rising edges |
| `hold() div_rst() pfd_rst() aup() adn()` | more of the loop's pins |
| `pump_events()` | dead-zone openings since start |
| `t_last_ref()`, `tie_zero()` | last reference edge; restart the timing error's offset |
| `loop()`, `tables()` | the analog loop and its tables |

## Results on the synthetic tables

`model/blumodel --tables tests/cases/model/synth/CORNER`, 20 Dec 2026, with the placeholder trim values of
rtl/blu_trim.svh (each corner runs in 1.2-1.5 s):

| corner | N | band | pw | bw_mhz | peaking_db | lock_us | relock_ns +1 % | relock_ns -1 % |
|---|---|---|---|---|---|---|---|---|
| tt | 16 | 5 | 4 | 20.7 | 1.01 | 0.84 | 202 | 238 |
| tt | 20 | 8 | 3 | 21.8 | 0.98 | 0.84 | 190 | 380 |
| ss | 16 | 8 | 3 | 16.1 | 0.94 | 0.91 | 214 | 234 |
| ss | 20 | 11 | 2 | 16.2 | 0.94 | 0.78 | 234 | 234 |
| ff | 16 | 2 | 5 | 24.4 | 1.22 | 0.88 | 246 | 275 |
| ff | 20 | 5 | 4 | 26.6 | 1.16 | 0.89 | 246 | 267 |

## FLL sizing (S2)

Worst relock_ns over N = 16 and 20, +1 % and -1 %, seeds 1-6, on the synthetic tables with the pump table
scaled (`model/blumodel --tables tests/cases/model/synth/CORNER --n 16 --n 20 --pump-scale IV IZ --seed S`,
20 Dec 2026; currents at mid-window, the decay I_v Rz K_v / 4N at N = 20, typical):

| I_v (uA) | I_z (uA) | decay (1/us) | tt | ss | ff |
|---|---|---|---|---|---|
| 40 | 120 | 29 | 380 | 234 | 275 |
| 60 | 240 | 43 | 202 | 222 | 242 |
| 80 | 240 | 58 | 214 | 764 | 190 |
| 80 | 360 | 58 | 202 | 202 | 230 |
| 80 | 480 | 58 | 218 | 218 | 206 |
| 80 | 600 | 58 | 206 | 190 | 242 |
| 100 | 600 | 72 | 174 | 457 | 198 |

No pair meets 200 ns at every corner. Where it is close (80 uA with 360-600 uA) the FLL itself settles in
30-40 ns; the rest is the wake (40-61 ns), the narrow-quiet count from the last pump event (about 44 ns) and
the wide capture and count (about 32 ns). Above about 80 uA, I_v Rz exceeds the pump's compliance and the
narrow-window FLL rings.

These tables are made up (tests/mksynth.py); the model's rows come from the tables that benches/model.py
measures at each corner.
