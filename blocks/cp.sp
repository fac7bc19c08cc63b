* cp -- the frequency loop's charge pump into vctl (blusampler)
* upg high sources I_cp into vctl (vctl up: ring faster); dng high sinks I_cp. ib is the bias line
* (an nmos_lvt l=20n nfin=2 at ib carries 10 uA at typical). I_cp is about 20 uA.
* The mirrors are stacks of two devices (a longer channel in effect): at 0.7 V there is no room for a
* cascode, and a single short device's drain conductance would move I_cp by far more than 10 %
* over the 0.20-0.50 V window. The switches sit at the rails, away from vctl: off, the mirror
* device stays between vctl and a floating node, so the switch edges couple less into vctl and
* the off leakage is two off devices in series.
.subckt cp vdd vss upg dng ib vctl
* sink: vctl - mirror stack - switch - vss
Nn1 vctl ib  s1  vss nmos_lvt l=20n nfin=11  $ stack of two at ib: 20 uA at mid-window
Nn2 s1   ib  s2  vss nmos_lvt l=20n nfin=11  $ lower device of the stack
Nn3 s2   dng vss vss nmos_lvt l=20n nfin=6   $ switch, wide: little of the headroom at vctl = 0.20 V
* reference leg for the source: the same stack at ib into a PMOS diode stack
Nn4 pg   ib  r1  vss nmos_lvt l=20n nfin=11  $ replica of the sink stack
Nn5 r1   ib  r2  vss nmos_lvt l=20n nfin=11  $ replica, lower device
Nn6 r2   vdd vss vss nmos_lvt l=20n nfin=6   $ replica of the on switch
Np1 pg   pg  r3  vdd pmos_lvt l=20n nfin=11  $ diode stack of two, matched to the source stack
Np2 r3   pg  r4  vdd pmos_lvt l=20n nfin=11  $ upper device of the diode stack
Np3 r4   vss vdd vdd pmos_lvt l=20n nfin=6   $ replica of the on source switch
* source: vdd - switch - mirror stack - vctl
Np4 t2   upb vdd vdd pmos_lvt l=20n nfin=6   $ switch, wide: little of the headroom at vctl = 0.50 V
Np5 t1   pg  t2  vdd pmos_lvt l=20n nfin=11  $ mirror stack, upper device
Np6 vctl pg  t1  vdd pmos_lvt l=20n nfin=11  $ mirror stack, lower device
* upg to the PMOS switch's polarity
Np7 upb  upg vdd vdd pmos_lvt l=20n nfin=1   $ drives one switch gate
Nn7 upb  upg vss vss nmos_lvt l=20n nfin=1
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_pg pg vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_upb upb vss {cwire}
Cw_vctl vctl vss {cwire}
.ends cp
