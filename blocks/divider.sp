* divider -- the frequency loop's divider: tap inverters, TSPC div2, four Vaucher 2/3 cells
* (a level above the cells, never listed as a cell; includes div2.sp and div23.sp itself is left to
* the deck). div_out = f_vco / (2*M), M = 16 + 8*n3 + 4*n2 + 2*n1 + n0.
* Ports: tp, tn = the ring tap pair p2/n2 (renamed: n2 is also the 2/3 control bit);
* n0..n3 = nsel (n0 to the fastest cell); rst high holds div_out low.
* div_out is the first cell's modout, buffered: it is clocked by the fastest stage, so its delay from
* the VCO edge is short and carries no ripple from the slower cells.
.subckt divider vdd vss tp tn n0 n1 n2 n3 rst div_out
* tap inverters: exactly one pmos_slvt nfin=3 / nmos_rvt nfin=1 inverter on each tap (tap-loading rule)
Npi ck  tp vdd vdd pmos_slvt l=20n nfin=3   $ tap-loading rule: switches near the ring's crossing (~0.47 V)
Nni ck  tp vss vss nmos_rvt l=20n nfin=1    $ tap-loading rule
Npd ckd tn vdd vdd pmos_slvt l=20n nfin=3   $ tap-loading rule, dummy on the other tap
Nnd ckd tn vss vss nmos_rvt l=20n nfin=1    $ tap-loading rule, dummy on the other tap
Cdum ckd vss {0.5f*cscale}                  $ stands for div2's clock input, so both taps see alike loads
Xd2 vdd vss ck rst q2 q2b div2
Xc0 vdd vss q2 mo1 n0 rst f0 mo0 div23
Xc1 vdd vss f0 mo2 n1 rst f1 mo1 div23
Xc2 vdd vss f1 mo3 n2 rst f2 mo2 div23
Xc3 vdd vss f2 vdd n3 rst f3 mo3 div23
* output buffer: the first cell's modout sees only its own swallow gate and this inverter
Npo1 dob mo0 vdd vdd pmos_lvt l=20n nfin=2  $ first buffer stage, light load on mo0
Nno1 dob mo0 vss vss nmos_lvt l=20n nfin=2
Npo2 div_out dob vdd vdd pmos_lvt l=20n nfin=4 $ drives the pfd and the logic's divider-domain input
Nno2 div_out dob vss vss nmos_lvt l=20n nfin=4
* f0..f3, mo0..mo3, q2, q2b carry their wire load inside div2 and div23
Cw_ck  ck  vss {cwire}
Cw_ckd ckd vss {cwire}
Cw_dob dob vss {cwire}
Cw_do div_out vss {cwire}
.ends divider
