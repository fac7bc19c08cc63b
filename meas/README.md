# meas — blumeas, the measurement tool

C++17 (g++ -O2 -std=c++17, never -march=native). `make` builds `blumeas`; `make test` runs the
known-answer tests (`tests/run_tests.cpp`, raw files written under /tmp/meas-work/, one short ngspice run).

| part | does |
|---|---|
| rawfile.h/.cpp | ngspice raw reader: binary or ascii, real data, last transient plot; refuses complex data, bad headers and runs cut short ("truncated") |
| edges.h/.cpp | level crossings by linear interpolation, period by least squares, trapezoidal time average |
| tie.h/.cpp | timing error against a grid fitted in offset only; phase-modulation index by a DFT over whole modulation cycles |
| jitter.h/.cpp | rms jitter from an L(f) table, power law between points, integrated in closed form |
| main.cpp | the command line |

```
blumeas vectors RAW
blumeas edges RAW VEC LEVEL rise|fall [T0 T1]      one crossing time a line, %.15e seconds
blumeas freq RAW VEC LEVEL T0 T1                   freq_hz = 1 / LS slope of rising edges (>= 3)
blumeas avg RAW VEC T0 T1                          avg = trapezoidal time average
blumeas tie RAW VEC LEVEL PERIOD FREF T0 T1 [--dump FILE]
                                                   tie_pp_ps, tie_rms_ps, edges, spur_dbc, spur_half_dbc
blumeas jitter TABLE FCARRIER F1 F2                jitter_ps = sqrt(2 * int L) / (2 pi fc)
blumeas sweep RAW VEC [VEC ...]                    columns of the last DC sweep, one point a line
blumeas span RAW                                   t_first, t_last, points of the transient
blumeas table RAW VEC [VEC ...]                    time and vectors of the transient, one point a line
```

A measurement window (freq, avg, tie) must lie inside the run: a transient that stopped early is an
error, never a measurement of the shorter run.

Vector names match case-insensitively, with or without `v( )`; `i(x)` and `x#branch` name the same
current. Numbers may carry a SPICE scale suffix (`50n`, `250meg`, `5g`). Every fault goes to stderr
with exit code 2 and prints no number. spur = 20 log10(beta/2), beta = |(2/K) sum phi_k exp(-j 2 pi f t_k)|,
phi_k = 2 pi tie_k / PERIOD, over the largest whole number of cycles at f (f = FREF; pairs of cycles at
FREF/2), so PERIOD x FREF must be 1/integer; an ideal grid gives spurs near -280 dBc (rounding).
