# The reference divide-by-2 (rdiv2)

rdiv2 divides ref by 2 for the frequency loop's PFD (architecture, section 3). It replaces the second TSPC
div2, whose output floated through ref's low phase (review H13) and which ran 45-50 ps ahead of div_out
(review H10). div2 stays the ring's prescaler.

| port | dir | function |
|---|---|---|
| vdd, vss | | supply |
| ck | in | ref, behind the reference driver |
| rst | in | pfd_rst: high holds q low |
| q | out | r2, to the pfd's r input |

**Circuit** (blocks/rdiv2.sp, 43 transistors, 66 fins). A static master-slave toggle flip-flop: each latch is
a transmission gate into a loop closed by a second transmission gate, so every signal node is driven in
both phases of ck. Reset goes through two nands (mb and sf held high), so q is low and the release changes
no node; q rises at the first rising edge of ck after a low phase begun after the release. The slave's
output stage is a replica of the divider's last stage: sb is built as the first 2/3 cell's modout stage
(2-fin pull-up, 2-fin two-high pull-down) and loaded like mo0 (a 1-fin nand input on each side), then the
divider's output buffer (2 and 4 fins), with a pfd input and 1 fF on q as on div_out. A six-inverter delay
line in the clock path stands for the divider's stages before mo0. ref sees 4 fins (the TSPC div2: 12).

## H13: pfd reset released while ref is low

benches/pfd_h13.sp, run by `python3 benches/h13.py` (make h13): two lanes from one reference source, each
through its own reference driver, rdiv2 and the TSPC div2 each driving a pfd into a dzd. Episodes: pfd_rst
released 0.1 ns into ref's low phase (1.9 ns of hold before r2 rises), halfway through it, and a late
div_out 0.6 ns into ref's low phase after a normal release. Gate: the widest up or dn pulse above vdd/2 in
the windows where neither input rises, at most 2 ps (the shortest passed pulse that sets a flag is about
2 ps, review H9). The TSPC lane is the recorded failing case, not gated.

| corner | rdiv2 widest up / dn (ps) | rdiv2 peak up / dn (mV) | TSPC div2 widest up (ps), episodes 1 / 2 / 3 | TSPC div2 peak up (mV) |
|---|---|---|---|---|
| ss, 105 C | 0 / 0 | 4.1 / 1.1 | 1168.0 / 43.7 / 0 | 665 |
| tt, 25 C | 0 / 0 | 4.7 / 1.2 | 533.3 / 0 / 0 | 688 |
| ff, 0 C | 0 / 0 | 5.2 / 1.6 | 868.6 / 0 / 0 | 735 |

Run: `python3 benches/h13.py`, commit 8e62b9d (its files as run), 2026-12-21.

## H10: the window's centre against the lock point

benches/centre.py (make centre CORNER=...): r2_delay_s and div_delay_s as the model's tables take them
(benches/characterise.py), the ring at 4.0 and 5.0 GHz from the corner's ring table, the lock phase from
the detector pre-run. The offset div_delay - r2_delay is the narrow window's centre from the sampler's
lock point; aim |offset| <= T_vco/8.

| corner | f (GHz) | div_delay (ps) | r2_delay (ps) | offset (ps) | T_vco/8 (ps) | offset / (T_vco/8) |
|---|---|---|---|---|---|---|
| tt, 25 C | 3.999 | 60.9 | 57.5 | +3.4 | 31.26 | +0.11 |
| tt, 25 C | 4.998 | 55.8 | 57.5 | -1.7 | 25.01 | -0.07 |
| ss, 105 C | 3.998 | 68.9 | 76.8 | -7.9 | 31.26 | -0.25 |
| ss, 105 C | 4.998 | 66.1 | 76.8 | -10.7 | 25.01 | -0.43 |
| ff, 0 C | 4.000 | 60.8 | 45.8 | +15.0 | 31.25 | +0.48 |
| ff, 0 C | 5.002 | 53.1 | 45.8 | +7.3 | 24.99 | +0.29 |

Before, with the TSPC div2 (tests/cases/tables, at 4.5 GHz): r2_delay 11.2 / 14.7 / 9.2 ps and offsets
44.9 / 50.3 / 46.6 ps at tt / ss / ff. Run: `python3 benches/centre.py --corner CORNER` at tt, ss and ff, commit
8e62b9d, 2026-12-21.

The delays do not track by construction alone: div_delay holds a part set by the ring's phase (constant in
time at a given frequency; ff's div_delay is tt's), while r2_delay is all gate delay and scales with the
corner (45.8 / 57.5 / 76.8 ps at ff / tt / ss). The delay line is set for the middle: the offset spans
-10.7 ps (ss, 5 GHz) to +15.0 ps (ff, 4 GHz), within T_vco/8 at both ends.

## The model at typical

`signoff sim signoff/blusampler.toml model --corner tt --out build/signoff-rdiv2`, commit 7931455,
2026-12-21 (680 s): relock_ns worst 141.4 ns (dn step, every N; up 130.7-134.7 ns), against 218.2 ns (N =
19, -1 %) in the committed sign-off; bw_mhz 15.05-18.86 MHz (committed 15.34-19.31), peaking_db 1.06-1.26 dB
(committed 1.05-1.24); lock_us 0.68-0.744 (committed 0.732-0.764). bw at N = 16 sits 0.05 MHz above its
15 MHz limit. In that run's tables r2_delay_s is 57.5 ps and div_delay_s 56.0 ps at 4.5 GHz (offset -1.5 ps,
before +44.9 ps). That commit has no operating-point hold for rdiv2 (added later for ss; it changes no
circuit). The whole deck grows from 446 to 475 transistors.

## The sign-off's spec benches with rdiv2 and the gated dead-zone detector

`signoff run signoff/blusampler.toml --only spec` in this worktree on commit 1589912 (rdiv2, the dead-zone
detector's gated flag and its deck at the comparison rate, main as of 1a49316), 2026-12-21 14:53-15:41 UTC,
beside a clean-clone `make test` and the first minutes of another run's faults: SIGNOFF FAIL only because the relock row now passes under its pending
row; 22 of 25 items passed.

| figure | tt | ss | ff | before (clean-clone sign-off of 1a49316) |
|---|---|---|---|---|
| relock_ns, worst over N and both signs | 141.4 | 157.6 | 165.7 | 218.2 / 177.8 / 205.9 |
| bw_mhz | 15.05-18.86 | 16.72-19.75 | 17.49-22.20 | 15.34-19.31 / 17.34-20.62 / 17.93-22.86 |
| peaking_db, worst | 1.26 | 0.83 | 1.43 | 1.24 / 0.84 / 1.41 |
| lock_us, worst | 0.744 | 0.72 | 0.744 | 0.764 / 0.728 / 0.768 |
| jitter_ps, worst | 2.85 | 2.79 | 1.93 | 2.82 / 2.82 / 1.91 |
| tie_pp_ps | 13.508 | 3.577 | 20.845 | 13.450 / 3.461 / 20.808 |
| spur_dbc / spur_half_dbc | -43.34 / -45.40 | -43.10 / -59.19 | -47.12 / -43.20 | -43.34 / -45.47, -43.15 / -59.78, -47.08 / -43.30 |
| step_error_pct (agree) | 5.6 | 31.6 | 2.1 | 3.5 / 28.5 / 5.3 |
| bench model, loop, agree (s) | 839, 1725, 2317 | 851, 1692, 2205 | 842, 1730, 2022 | 504, 1332, 1758 (tt) |

Relock is met at every corner with these two blocks. Lock at ff (H17) and agreement at ss (H12) are not
changed by them, and bw at tt, N = 16 has 0.05 MHz of margin. Bench model costs about 5.5 minutes more a
corner (the dead-zone deck and the rdiv2 decks), and bench agree with it.
