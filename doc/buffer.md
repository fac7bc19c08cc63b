# Bench buffer: duty at the spine's input over mismatch

Rows duty_low and duty_high (specification: 47 to 53 %, untrimmed, over mismatch). The bench is the plain
deck `benches/buffer.sp`, run once a corner by the thin command `benches/buffer.py`
(`make buffer CORNER=tt|ss|ff`, or `signoff sim signoff/blusampler.toml buffer --corner X`).

## What it runs

One ngspice run, one transient paused between segments; each segment starts from the state the last one
left, so the ring starts up only once.

| part | what |
|---|---|
| circuit | ring; outbuf on p3/n3 into the spine load (four BUFx12f_ASAP7_75t_R inputs drawn as one 48-fin rvt inverter, and 20 fF of wire, on its own supply); the sampler on p1/n1 (ref low, tracking) and the divider's tap inverters (tapload.sp) on p2/n2, as in the loop; outbuf on its own supply for its power |
| band search | four trials at vctl = 0.35 V, the lowest band that reaches 4.5 GHz (as the logic's search) |
| vctl | secant in that band to within 5e-4 of 4.5 GHz, at least two points; the seeds' first slope is the chord from the last point to the farther of the first two (30 mV apart), since the last two can lie a mV apart |
| nominal | no offsets: duty, frequency; outbuf's supply power over six more cycles |
| seeds 1..64 | `setseed k`, then every transistor of ring (56) and outbuf (20) gets `delvtrand` = sigvt/sqrt(nfin) x a Gaussian draw (no device has m > 1); the ring's period at the nominal vctl where p1 and n1 cross (0.05 ns after the offsets, in a 0.42 ns window), one vctl step back to 4.5 GHz with the mean of the slopes met so far (the chord's and each earlier seed's first step over 5 mV), then the duty; a seed whose duty segment lands over 0.4 % off takes up to two secant steps on its own points |
| nominal again | offsets back to zero: its duty must repeat the first within 0.05 % (the settling between segments) |
| probes | in a circuit of their own after the transient (`circbyline`), so the transient carries 94 devices and the dc sweep's operating point holds only the probes: a 1-fin nmos_rvt and a 3-fin pmos_slvt beside twins with delvtrand = sigvt: the gate voltage at the same current moves by 15.0 mV at every corner, so the kit's OSDI BSIM-CMG takes the offset as a threshold shift (positive delvtrand lowers the threshold of both types) |

A duty is the high time over the period at vdd/2 at out, the spine's input, over two whole cycles from
the first rise 0.3 ns or more after the retune step. Steps: trap, at most 2 ps (111 points a cycle). Low
bound = min(least sample, mean - 3 sigma), high bound = max(greatest sample, mean + 3 sigma), sigma with
n - 1 (`tests/test_buffer.py` holds known answers, and checks that each window holds the crossings it
reads). The bench fails on any ngspice error, a missing or garbled line, a segment of the ring more than
1 % off 4.5 GHz, a nominal duty that does not repeat, a probe that does not move, or a mismatch list in
the deck that differs from the netlist's transistors and fins.

Cost: 94 BSIM-CMG devices in the transient (76 with offsets, the sampler's 12, 4 tap inverters, the
spine's 2) over 114-119 ns, 65,000-68,000 time points, at every corner; the bench prints both and
ngspice's CPU time. Run time below.

## Results

Outbuf after its repair (below). `nice -n 5 python3 benches/buffer.py --corner X --dir
/tmp/buftime-X-4b` by hand with the deck of commit 6fb3e0f, 2026-12-22 06:37-06:45 UTC, two corners at a
time beside other work (load average about 8 on 8 cores).

| corner | band | vctl (V) | K_v (GHz/V) | seeds' f (GHz) | nominal (%) | mean (%) | sigma (%) | min (%) | max (%) | duty_lo_pct | duty_hi_pct | outbuf power (mW) | runtime_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 0.3490 | 4.68 | 4.484-4.502 | 49.86 | 49.73 | 0.577 | 48.07 | 51.28 | 47.99 | 51.46 | 0.081 | 200.1 |
| ss | 14 | 0.2774 | 4.15 | 4.491-4.513 | 49.77 | 49.66 | 0.619 | 47.87 | 51.23 | 47.80 | 51.52 | 0.077 | 188.5 |
| ff | 3 | 0.3119 | 4.60 | 4.486-4.517 | 49.43 | 49.31 | 0.568 | 47.58 | 50.85 | 47.58 | 51.01 | 0.091 | 229.8 |

K_v is now the chord over the secant's first points (below); the former table gave the slope of its last
two, 3.54 GHz/V at ss.

Limits 47 and 53 %: met at every corner. Against architecture section 8's budget (systematic +-0.5 %,
mismatch 3 sigma +-1 %): the nominal duty sits 0.14, 0.23 and 0.57 % below 50 % at tt, ss and ff
(ff just over its 0.5 %), and 3 sigma is 1.7-1.9 %, over its 1 % share. At ff the least sample, not
mean - 3 sigma, sets the low bound. The two input inverters are fixed by the tap-loading rule (a 1-fin rvt NMOS, 15 mV): in
a hand run of the single-ended candidate below, their offsets alone gave 0.87 % (16 seeds).

## Run time

The bench took 382, 471 and 404 s at tt, ss and ff in the sign-off of commit 18014a4 (all 8 cores busy).
Its deck then ran 235 ns of transient at tt and ff and 307 ns at ss at a 1.5 ps step, about 714 time points
a ns and 3.4 Newton iterations a point with 98 devices. A seed cost 3.25 ns: 0.96 ns to read the ring's
frequency after its offsets (0.4 ns of settling and a window for two rises of out), then a duty segment of
2.29 ns (0.4 ns of settling and 8.5 periods for six cycles), and a second duty segment for the 3 seeds at
tt, 1 at ff and 34 at ss that landed over 0.4 % off 4.5 GHz. The band search and secant took 13-15 ns.

| part | before | after | what held it |
|---|---|---|---|
| step | 1.5 ps | 2 ps | one cycle's duty scatters by about 0.012 % at 2 ps and 0.03 % at 3 ps, against 0.008 % at 1.5 ps (tt, 8 seeds, twelve cycles each) |
| cycles a duty | 6, window 8.5 periods | 2, window 3.3 periods | settled, one cycle repeats the next within the scatter above; one cycle a duty let the nominal duty's repeat move by up to 0.036 % of the 0.05 % gate |
| settling before a duty | 0.4 ns | 0.3 ns | after a retune step the first cycle is off by up to 0.13 %, the next within about 0.02 % (at 2 ps; they start 0.05-0.27 and 0.27-0.5 ns after the step) |
| retune window | 0.4 ns settling, two rises of out (0.56 ns) | 0.05 ns, three crossings of p1 and n1 (0.42 ns) | the ring's own taps follow the offsets at once; out lags by outbuf's delay |
| seeds' first slope | the secant's last two points | the chord to the farther of its first two, then the mean with each earlier seed's measured slope | at ss the last two lay 1.6 mV apart and gave 3.54 GHz/V where the seeds met 3.9-4.3; seeds over 0.4 % off after one step: 34 to 3 at ss, 3 to 3 at tt, 1 to 0 at ff |
| outbuf's power | over the nominal's six duty cycles | over six cycles of a window of its own after the nominal | over one or two cycles the supply current's spikes between time points moved the mean by 2-4 % |
| probes | 4 devices in the transient; the dc sweep solved the whole ring's operating point | a circuit of their own after the transient | in a 16-seed run at ss, gmin stepping failed before source stepping converged, which the bench reads as an error |

Runs of the same deck before and after, each of 64 seeds. Before: `python3 benches/buffer.py` on the deck
of commit 1db28ef, 2026-12-22 05:38-05:52 UTC (tt and ss side by side, then ff), and the same deck with
its time points counted 06:30-06:53 UTC. After: the runs of the table above. Wall and ngspice CPU move
with the machine's load (the same old deck at tt took 392 s of CPU at 05:38 and 544 s at 06:30); time points
do not. CPU is user and system time: before, of the bench's processes; after, of ngspice alone, as the
bench now prints it. At the earlier rate (2.1-2.3 ms a point) the new deck needs about 140-160 s of CPU a
corner.

| corner | transient (ns) | time points | wall (s) | CPU (s) |
|---|---|---|---|---|
| tt before / after | 234.6 / 117.2 | 167,425 / 67,631 | 396 / 201 | 392 / 199 |
| ss before / after | 307.4 / 119.1 | 212,657 / 65,122 | 455 / 189 | 450 / 188 |
| ff before / after | 230.0 / 114.1 | 166,983 / 67,975 | 371 / 230 | 362 / 229 |

The figures against the same seeds before the cut (a tenth of each margin to its limit is what a figure may
move):

| corner | duty_lo_pct before / after | moved / may move | duty_hi_pct before / after | moved / may move | seeds' duty moved: mean, sd, largest | nominal's repeat before / after (%) |
|---|---|---|---|---|---|---|
| tt | 48.009 / 47.993 | -0.016 / 0.101 | 51.446 / 51.458 | +0.012 / 0.155 | -0.002, 0.015, 0.046 | -0.015 / -0.026 |
| ss | 47.795 / 47.803 | +0.008 / 0.080 | 51.503 / 51.520 | +0.016 / 0.150 | +0.012, 0.015, 0.055 | +0.022 / +0.024 |
| ff | 47.589 / 47.582 | -0.008 / 0.059 | 51.016 / 51.014 | -0.002 / 0.198 | -0.008, 0.014, 0.041 | -0.003 / -0.005 |

Part of each seed's move is its landing: seeds may end anywhere within 0.4 % of 4.5 GHz, and a duty moves
by about 0.045 % for 1 % of frequency (ss, ten seeds' first and second steps). outbuf's power moved by
-1.2, -0.4 and +0.7 % (0.0824 to 0.0814 mW at tt); sigma by +0.005, +0.001 and +0.002 %.

Tried and dropped, by hand on the same seeds: a 3 ps step (tt, 16 seeds: the duties moved by up to
0.038 %, the nominal's by 0.045 %, for 27 % fewer Newton iterations); one cycle a duty (tt: the nominal's
repeat reached -0.036 %); the retune window read from out's first crossing either way, 0.05 ns after the
offsets (the period straddled outbuf's delay: the seeds' slopes scattered by 13 % and 18 seeds at ss took
a second step); with it, the duty from out's first crossing either way (a seed at tt moved by 0.069 %);
no retune window for the two nominal segments (tt: the repeat moved by 0.041 %, its settling then short of
the seeds').

## The repair and its record

| attempt | outbuf | run | mean (%) | sigma (%) | lo (%) | hi (%) | power (mW) |
|---|---|---|---|---|---|---|---|
| 0 | input inverters into a cross-coupled pair of their own strength and a 7/5 driver (14 devices) | tt, commit 23a29cd (a fixed vctl: the seeds' rings ran 4.24-4.82 GHz) | 49.29 | 2.808 | 40.86 | 57.71 | 0.085 |
| 1 | input inverters into a 2-fin second stage, a half-strength cross-coupled pair there, a taper of fan-out 2.5-3 (20 devices) | the table above | 49.73 | 0.573 | 48.01 | 51.45 | 0.082 |

Candidates tried by hand at tt on the buffer's offsets alone (ring without offsets, band 9, 32 seeds):
a single-ended taper without a pair, sigma 0.61 %; the pair at 1 fin (chosen), 0.44 %; at 2 fins, 0.44 %;
a 3-fin second stage, 0.60 %; two inverters from n shorted onto the p side's second stage, 0.51 %. Power
stays far under section 3's 1.5 mW.
