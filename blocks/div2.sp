* div2 -- TSPC divide-by-2 with reset (blusampler frequency loop)
* Used twice: as the ring's prescaler (ck = inverted ring tap, 4-5.5 GHz) and as the reference
* divide-by-2 (ck = ref, 250 MHz).
* Three TSPC stages clocked by ck, output fed back to the input: q toggles on every rising edge of ck.
*   stage 1 (p-latch, transparent while ck is low):  a = not q
*   stage 2 (n-precharge, evaluates while ck is high): b = not a
*   stage 3 (n-latch):                                 q = not b = a, sampled at the rising edge
* Reset: rst high pulls a low and blocks its pull-up, so b stays precharged, and pulls q low
* statically (no clock needed). q rises on the first rising edge of ck that follows a low phase of
* ck begun after rst fell (rst released while ck is high: the next rising edge; released while ck
* is low: that low phase must still charge a, else the edge after).
.subckt div2 vdd vss ck rst q qb
* stage 1: three PMOS in series must charge a within half a 5.5 GHz period at ss
Np1 n1 rst vdd vdd pmos_lvt l=20n nfin=3    $ reset blocks the pull-up; wide as the whole stack is slow
Np2 n2 q   n1  vdd pmos_lvt l=20n nfin=3    $ data device of the stack, same width
Np3 a   ck n2  vdd pmos_lvt l=20n nfin=3    $ clock device next to the output: least charge sharing
Nn1 a   q  vss vss nmos_lvt l=20n nfin=2    $ data pull-down, single device
Nn2 a   rst vss vss nmos_lvt l=20n nfin=1   $ reset pull-down, static, speed irrelevant
* stage 2: precharged node
Np4 b   ck vdd vdd pmos_lvt l=20n nfin=2    $ precharge within half a period
Nn3 b   a  n3  vss nmos_lvt l=20n nfin=3    $ two-high stack discharges b early in the high phase
Nn4 n3  ck vss vss nmos_lvt l=20n nfin=3    $ clock foot of the stack, same width
* stage 3: output latch, drives the first 2/3 cell's clock (7 gates) and qb
Np5 q   b  vdd vdd pmos_lvt l=20n nfin=4    $ rising q is the edge the divider's timing rests on
Nn5 q   ck n4  vss nmos_lvt l=20n nfin=4    $ clock device next to q: no charge sharing while ck is low
Nn6 n4  b  vss vss nmos_lvt l=20n nfin=4    $ two-high stack, matched to the pull-up
Nn7 q   rst vss vss nmos_lvt l=20n nfin=1   $ static reset of q; stage 3's pull-up is off in reset
* complement output
Np6 qb  q  vdd vdd pmos_lvt l=20n nfin=2    $ plain inverter, light load
Nn8 qb  q  vss vss nmos_lvt l=20n nfin=2    $ plain inverter
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_a  a  vss {cwire}
Cw_b  b  vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_q  q  vss {cwire}
Cw_qb qb vss {cwire}
.ends div2
