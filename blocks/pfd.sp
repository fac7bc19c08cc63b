* pfd -- tri-state phase-frequency detector of the frequency loop (blusampler)
* r = the reference divided by 2 (125 MHz), d = div_out. up rises at r's rising edge, dn at d's;
* once both are high the reset R = (up and dn) or rst clears both, after the delay of the AOI,
* its inverter and the x stage (the delay in the reset path that keeps a short pulse on both).
* rst high holds R high, so up and dn stay low.
* Each half is a TSPC-style edge catcher (dynamic; its longest hold is one 4 ns half period of r):
*   x : charged while the clock input is low and R is low, pulled low by R
*   y : falls when the clock input rises with x high; rises when R clears x
*   out = not y
* After R, x stays low until the clock input has gone low again: one output pulse per rising edge.
.subckt pfd vdd vss r d rst up dn
* up half
Np1 k1  rr  vdd vdd pmos_lvt l=20n nfin=1   $ reset blocks x's recharge
Np2 xu  r   k1  vdd pmos_lvt l=20n nfin=1   $ x recharges within r's low phase (4 ns): minimum size
Nn1 xu  rr  vss vss nmos_lvt l=20n nfin=2   $ reset pulls x low fast: sets the reset delay
Np3 yu  xu  vdd vdd pmos_lvt l=20n nfin=2   $ y rises as x falls (end of the pulse)
Nn2 yu  r   k2  vss nmos_lvt l=20n nfin=2   $ clock device next to y: y isolated while r is low
Nn3 k2  xu  vss vss nmos_lvt l=20n nfin=2   $ y falls at r's edge (start of the pulse)
Np4 up  yu  vdd vdd pmos_lvt l=20n nfin=2   $ output inverter: drives the dzd and the reset gate
Nn4 up  yu  vss vss nmos_lvt l=20n nfin=2
* dn half, the same
Np5 k3  rr  vdd vdd pmos_lvt l=20n nfin=1   $ as Np1
Np6 xd  d   k3  vdd pmos_lvt l=20n nfin=1   $ as Np2
Nn5 xd  rr  vss vss nmos_lvt l=20n nfin=2   $ as Nn1
Np7 yd  xd  vdd vdd pmos_lvt l=20n nfin=2   $ as Np3
Nn6 yd  d   k4  vss nmos_lvt l=20n nfin=2   $ as Nn2
Nn7 k4  xd  vss vss nmos_lvt l=20n nfin=2   $ as Nn3
Np8 dn  yd  vdd vdd pmos_lvt l=20n nfin=2   $ as Np4
Nn8 dn  yd  vss vss nmos_lvt l=20n nfin=2
* reset: rb = not ((up and dn) or rst) (AOI21), rr = not rb
Np9 k5  up  vdd vdd pmos_lvt l=20n nfin=2   $ AOI pull-up: (up or dn) low ...
Np10 k5 dn  vdd vdd pmos_lvt l=20n nfin=2   $ ...
Np11 rb rst k5  vdd pmos_lvt l=20n nfin=2   $ ... and rst low
Nn9 rb  up  k6  vss nmos_lvt l=20n nfin=2   $ AOI pull-down: up and dn ...
Nn10 k6 dn  vss vss nmos_lvt l=20n nfin=2   $ ...
Nn11 rb rst vss vss nmos_lvt l=20n nfin=1   $ ... or rst (static, speed irrelevant)
Np12 rr rb  vdd vdd pmos_lvt l=20n nfin=2   $ drives both x pull-downs and recharge blocks
Nn12 rr rb  vss vss nmos_lvt l=20n nfin=2
Cw_k1 k1 vss {cwire}
Cw_xu xu vss {cwire}
Cw_yu yu vss {cwire}
Cw_k2 k2 vss {cwire}
Cw_up up vss {cwire}
Cw_k3 k3 vss {cwire}
Cw_xd xd vss {cwire}
Cw_yd yd vss {cwire}
Cw_k4 k4 vss {cwire}
Cw_dn dn vss {cwire}
Cw_k5 k5 vss {cwire}
Cw_k6 k6 vss {cwire}
Cw_rb rb vss {cwire}
Cw_rr rr vss {cwire}
.ends pfd
