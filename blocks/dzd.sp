* dzd -- dead-zone detector of the frequency loop (blusampler)
* upg = up and (up delayed by t_dz) and not dn: the part of up's lead over dn that lasts beyond
* the window (the pfd's up and dn overlap for its reset time on every comparison; that common part
* carries no phase error and is left out, so a locked loop is quiet in the narrow window too, and
* the pump never runs both currents at once). dng likewise.
* Wide window (narrow low): an RC delay, the resistor from the corner's rscale, the capacitance an
* NMOS gate (nfin=60, inverted over the whole swing that matters: the node falls from vdd to the
* inverter's threshold, well above the NMOS threshold): t_dz ~ 0.69*R*C_gate + a few gate delays,
* spreading with R (+-15 %) and the devices, not with the corner's capacitor spread as well.
* Narrow window (narrow high): the delayed input of the gate is bypassed; what is left is the gates'
* own inertia, a few ps.
* aup, adn: sticky flags. Set (dominant) by upg/dng; cleared by a short pulse at clr's rising edge
* only, so a set that arrives while clr is high, or overlaps the clear pulse and outlasts it, is kept.
* The set is a stack gated by upg and by a slower copy of it (upd, from gu through its own minimum inverter),
* so a passed pulse sets the flag only once it has lasted about 2 ps (review H9): a shorter one would let
* the frequency loop park on the window's edge with the flag raised every comparison.
.subckt dzd vdd vss up dn narrow clr upg dng aup adn
* --- up side
Np1 ub  up  vdd vdd pmos_lvt l=20n nfin=2   $ drives the RC: its resistance is small beside R
Nn1 ub  up  vss vss nmos_lvt l=20n nfin=2
Ru  ub  su  {58k*rscale}                    $ window resistor: t_dz = 0.69 * R * C_gate
Ncu vss su vss vss nmos_lvt l=20n nfin=60  $ window capacitance: about 7 fF of gate
Np2 xu  su  vdd vdd pmos_lvt l=20n nfin=1   $ squares the slow RC edge: xu = up delayed
Nn2 xu  su  vss vss nmos_lvt l=20n nfin=1
* gu = not (up and (not dn) and (xu or narrow))
Np3 gu  up  vdd vdd pmos_lvt l=20n nfin=1   $ pull-ups: up low, or dn high, ...
Np5 gu  db  vdd vdd pmos_lvt l=20n nfin=1
Np4 gu  xu  n5  vdd pmos_lvt l=20n nfin=2   $ ... or xu and narrow both low (series pair, wider)
Np4b n5 narrow vdd vdd pmos_lvt l=20n nfin=2
Nn3 gu  up  m1  vss nmos_lvt l=20n nfin=2   $ pull-down stack, wider
Nn5 m1  db  m2  vss nmos_lvt l=20n nfin=2
Nn4 m2  xu  vss vss nmos_lvt l=20n nfin=2   $ delayed up ...
Nn4b m2 narrow vss vss nmos_lvt l=20n nfin=2 $ ... or narrow: the bypass
Np6 upg gu  vdd vdd pmos_lvt l=20n nfin=2   $ drives the pump switch and the flag
Nn6 upg gu  vss vss nmos_lvt l=20n nfin=2
Npd6 upd gu vdd vdd pmos_rvt l=20n nfin=1   $ flag gate's copy, minimum; rvt pull-up: with lvt a 1.5 ps pulse set aup at ff
Nnd6 upd gu vss vss nmos_lvt l=20n nfin=1
* --- dn side
Np7 db  dn  vdd vdd pmos_lvt l=20n nfin=2   $ as Np1
Nn7 db  dn  vss vss nmos_lvt l=20n nfin=2
Rd  db  sd  {58k*rscale}                    $ as Ru
Ncd vss sd vss vss nmos_lvt l=20n nfin=60  $ as Ncu
Np8 xd  sd  vdd vdd pmos_lvt l=20n nfin=1   $ as Np2
Nn8 xd  sd  vss vss nmos_lvt l=20n nfin=1
* gd = not (dn and (not up) and (xd or narrow)), as gu
Np9 gd  dn  vdd vdd pmos_lvt l=20n nfin=1
Np11 gd ub  vdd vdd pmos_lvt l=20n nfin=1
Np10 gd xd  n6  vdd pmos_lvt l=20n nfin=2
Np10b n6 narrow vdd vdd pmos_lvt l=20n nfin=2
Nn9 gd  dn  m3  vss nmos_lvt l=20n nfin=2
Nn11 m3 ub  m4  vss nmos_lvt l=20n nfin=2
Nn10 m4 xd  vss vss nmos_lvt l=20n nfin=2
Nn10b m4 narrow vss vss nmos_lvt l=20n nfin=2
Np12 dng gd vdd vdd pmos_lvt l=20n nfin=2   $ as Np6
Nn12 dng gd vss vss nmos_lvt l=20n nfin=2
Npd12 dnd gd vdd vdd pmos_lvt l=20n nfin=1  $ as Npd6 but lvt: dng drives a lighter pump input; rvt here gave 4.3 ps at tt
Nnd12 dnd gd vss vss nmos_lvt l=20n nfin=1
* --- clear pulse: cpb low for about one slow inverter delay after clr rises
Np13 cd clr vdd vdd pmos_rvt l=20n nfin=1   $ slow inverter: sets the clear pulse width
Nn13 cd clr vss vss nmos_rvt l=20n nfin=1
Ccd  cd vss {1f*cscale}                     $ stretches the pulse to a few tens of ps
Np14 cpb clr vdd vdd pmos_lvt l=20n nfin=1  $ NAND (clr, cd)
Np15 cpb cd  vdd vdd pmos_lvt l=20n nfin=1
Nn14 cpb clr c1  vss nmos_lvt l=20n nfin=2
Nn15 c1 cd  vss vss nmos_lvt l=20n nfin=2
* --- flags: node fb low = flag set
Nn16 fu upg s16 vss nmos_lvt l=20n nfin=4   $ set, upper gate: 4 fins a gate keep the stack above the clear device
Nn16d s16 upd vss vss nmos_lvt l=20n nfin=4 $ set, gated by the delayed copy: a pulse under about 2 ps sets nothing
Np16 fu cpb vdd vdd pmos_lvt l=20n nfin=2   $ clear, overpowers the rvt keeper
Np17 aup fu vdd vdd pmos_lvt l=20n nfin=1   $ flag output to the logic
Nn17 aup fu vss vss nmos_lvt l=20n nfin=1
Np18 fu aup vdd vdd pmos_rvt l=20n nfin=1   $ keeper, weak: set and clear overpower it
Nn18 fu aup vss vss nmos_rvt l=20n nfin=1
Nn19 fd dng s19 vss nmos_lvt l=20n nfin=4   $ as Nn16
Nn19d s19 dnd vss vss nmos_lvt l=20n nfin=4 $ as Nn16d
Np19 fd cpb vdd vdd pmos_lvt l=20n nfin=2   $ as Np16
Np20 adn fd vdd vdd pmos_lvt l=20n nfin=1
Nn20 adn fd vss vss nmos_lvt l=20n nfin=1
Np21 fd adn vdd vdd pmos_rvt l=20n nfin=1   $ as Np18
Nn21 fd adn vss vss nmos_rvt l=20n nfin=1
Cw_ub ub vss {cwire}
Cw_su su vss {cwire}
Cw_xu xu vss {cwire}
Cw_gu gu vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_upg upg vss {cwire}
Cw_upd upd vss {cwire}
Cw_s16 s16 vss {cwire}
Cw_db db vss {cwire}
Cw_sd sd vss {cwire}
Cw_xd xd vss {cwire}
Cw_gd gd vss {cwire}
Cw_m3 m3 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_m4 m4 vss {cwire}
Cw_dng dng vss {cwire}
Cw_dnd dnd vss {cwire}
Cw_s19 s19 vss {cwire}
Cw_cd cd vss {cwire}
Cw_cpb cpb vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_fu fu vss {cwire}
Cw_aup aup vss {cwire}
Cw_fd fd vss {cwire}
Cw_adn adn vss {cwire}
.ends dzd
