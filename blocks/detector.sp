* detector: the sub-sampling phase detector, the level above sampler, pulser and gmcell (never listed as a
* cell; architecture section 3). The ring's taps p, n (p1, n1) are sampled at ref's rising edge onto
* sp, sn; the pulser gates the gm cell's current into vctl for (2 + pw) unit delays after that edge.
* Sign: current flows into vctl when sp > sn, i.e. when p is below n at the hold edge.
* The internal nets sp, sn and pul carry {cwire} from the leaf blocks that drive them (conventions).
.subckt detector vdd vss ref p n en pw0 pw1 pw2 ib vctl
Xs vdd vss ref p n sp sn sampler
Xp vdd vss ref en pw0 pw1 pw2 pul pulser
Xg vdd vss sp sn pul ib vctl gmcell
.ends detector
