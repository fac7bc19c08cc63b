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
| vctl | secant in that band to within 5e-4 of 4.5 GHz, at least two points (its slope serves the seeds) |
| nominal | no offsets: duty, frequency, outbuf's supply power |
| seeds 1..64 | `setseed k`, then every transistor of ring (56) and outbuf (20) gets `delvtrand` = sigvt/sqrt(nfin) x a Gaussian draw (no device has m > 1); the ring's frequency at the nominal vctl, one vctl step back to 4.5 GHz with the secant's slope, then the duty; a seed whose duty segment lands over 0.4 % off takes up to two secant steps on its own points |
| nominal again | offsets back to zero: its duty must repeat the first within 0.05 % (the settling between segments) |
| probes | a 1-fin nmos_rvt and a 3-fin pmos_slvt beside twins with delvtrand = sigvt: the gate voltage at the same current moves by 15.0 mV at every corner, so the kit's OSDI BSIM-CMG takes the offset as a threshold shift (positive delvtrand lowers the threshold of both types) |

A duty is the high time over the period at vdd/2 at out, the spine's input, over six whole cycles after
0.4 ns of settling. Steps: trap, at most 1.5 ps (148 points a cycle). Low bound = min(least sample, mean -
3 sigma), high bound = max(greatest sample, mean + 3 sigma), sigma with n - 1 (`tests/test_buffer.py`
holds known answers). The bench fails on any ngspice error, a missing or garbled line, a segment of the
ring more than 1 % off 4.5 GHz, a nominal duty that does not repeat, a probe that does not move, or a
mismatch list in the deck that differs from the netlist's transistors and fins.

Cost: 98 BSIM-CMG devices (76 with offsets, the sampler's 12, 4 tap inverters, the spine's 2, 4 probes)
over 235 ns of transient at tt and 307 ns at ss (more seeds take a second vctl step there): 4.5 to
6.3 minutes of one core a corner, inside architecture section
9's 8 core-minutes.

## Results

Outbuf after its repair (below). `signoff sim signoff/blusampler.toml buffer --corner X --out
build/signoff-buffer-X` at commit fb44b16, 2026-12-21, one corner after another beside other work. tt and
ss ran first at ed8493c (the same deck but for an order check on a window's first rise, which stopped
that commit's ff run part-way) with every figure the same, in 270.6 and 378.2 s.

| corner | band | vctl (V) | K_v (GHz/V) | seeds' f (GHz) | nominal (%) | mean (%) | sigma (%) | min (%) | max (%) | duty_lo_pct | duty_hi_pct | outbuf power (mW) | runtime_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 0.3489 | 4.70 | 4.486-4.504 | 49.84 | 49.73 | 0.573 | 48.10 | 51.27 | 48.01 | 51.45 | 0.082 | 349.6 |
| ss | 14 | 0.2773 | 3.54 | 4.483-4.517 | 49.77 | 49.65 | 0.618 | 47.87 | 51.22 | 47.80 | 51.50 | 0.078 | 364.6 |
| ff | 3 | 0.3118 | 4.59 | 4.487-4.504 | 49.43 | 49.32 | 0.566 | 47.59 | 50.86 | 47.59 | 51.02 | 0.090 | 317.6 |

Limits 47 and 53 %: met at every corner. Against architecture section 8's budget (systematic +-0.5 %,
mismatch 3 sigma +-1 %): the nominal duty sits 0.16, 0.23 and 0.57 % below 50 % at tt, ss and ff
(ff just over its 0.5 %), and 3 sigma is 1.7-1.9 %, over its 1 % share. At ff the least sample, not
mean - 3 sigma, sets the low bound. The two input inverters are fixed by the tap-loading rule (a 1-fin rvt NMOS, 15 mV): in
a hand run of the single-ended candidate below, their offsets alone gave 0.87 % (16 seeds).

## The repair and its record

| attempt | outbuf | run | mean (%) | sigma (%) | lo (%) | hi (%) | power (mW) |
|---|---|---|---|---|---|---|---|
| 0 | input inverters into a cross-coupled pair of their own strength and a 7/5 driver (14 devices) | tt, commit 23a29cd (a fixed vctl: the seeds' rings ran 4.24-4.82 GHz) | 49.29 | 2.808 | 40.86 | 57.71 | 0.085 |
| 1 | input inverters into a 2-fin second stage, a half-strength cross-coupled pair there, a taper of fan-out 2.5-3 (20 devices) | the table above | 49.73 | 0.573 | 48.01 | 51.45 | 0.082 |

Candidates tried by hand at tt on the buffer's offsets alone (ring without offsets, band 9, 32 seeds):
a single-ended taper without a pair, sigma 0.61 %; the pair at 1 fin (chosen), 0.44 %; at 2 fins, 0.44 %;
a 3-fin second stage, 0.60 %; two inverters from n shorted onto the p side's second stage, 0.51 %. Power
stays far under section 3's 1.5 mW.
