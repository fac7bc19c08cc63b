* pfd_h13 -- the PFD's reset released while ref is low, with the reference divide-by-2 on r (review H13)
* Two lanes from one reference source, each through its own reference driver (two tapload inverters on
* vddr, as in the loop bench): lane n has rdiv2 as r2, lane o the TSPC div2 that rdiv2 replaced (the
* recorded failing case). Each r2 drives a pfd into a dzd (narrow); d is div_out held low by its own
* driver except in episode 3. pfd_rst (also r2's reset, as in blusampler.sp) comes from its own driver.
* ref rises at 1 + 4k ns, high 2 ns.
*   episode 1: pfd_rst falls 0.1 ns into ref's low phase (3.1 ns): r2 low and the pfd's nodes held for
*              1.9 ns until r2 rises at about 5 ns
*   episode 2: pfd_rst high again at 6 ns, falls halfway through ref's low phase (8 ns)
*   episode 3: pfd_rst high at 10 ns, over one low phase of ref (the TSPC div2 resets only in one), released
*              in ref's high phase (13.5 ns, as the logic does); r2 rises at 17 ns and falls at 21 ns; d
*              rises late, 0.6 ns into ref's low phase (23.6 ns), so the pfd's own reset clears up and dn
*              with r2 and ref low (a late div_out in acquisition)
* In each episode's window (from the release, or from 0.3 ns after d's rise, to 50 ps before the next
* rise of r2) neither input rises, so up and dn must stay low. Prints, for each lane: the widest up and dn
* pulse above vdd/2 in the windows (ps, as time spent above vdd/2) and the highest up and dn (mV).
* Run: benches/h13.py CORNER (or python3 benches/header.py CORNER > RUN/header.spice, then in RUN:
* ngspice -b pfd_h13.sp)
.include header.spice
.include tapload.sp
.include ../blocks/rdiv2.sp
.include ../blocks/div2.sp
.include ../blocks/pfd.sp
.include ../blocks/dzd.sp
.options method=trap chgtol=1e-17 rshunt=1e12
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
* sources: ref (20 ps edges), pfd_rst and d, each into two tapload drivers per lane
Vrs rs 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vps ps 0 PWL(0 {vdd} 3.1n {vdd} 3.12n 0 6.0n 0 6.02n {vdd} 8.0n {vdd} 8.02n 0 10.0n 0 10.02n {vdd}
+ 13.5n {vdd} 13.52n 0)
Vds ds 0 PWL(0 0 23.6n 0 23.62n {vdd} 24.0n {vdd} 24.02n 0)
* lane n: rdiv2
Xrn1 vddr 0 rs rsn tapload
Xrn2 vddr 0 rsn refn tapload
Xpn1 vddr 0 ps psn tapload
Xpn2 vddr 0 psn prstn tapload
Xdn1 vddr 0 ds dsn tapload
Xdn2 vddr 0 dsn dn_d tapload
Xr2n vdd 0 refn prstn r2n rdiv2
Xpfdn vdd 0 r2n dn_d prstn upn dnn pfd
Xdzdn vdd 0 upn dnn vdd 0 upgn dngn aupn adnn dzd
* lane o: TSPC div2
Xro1 vddr 0 rs rso tapload
Xro2 vddr 0 rso refo tapload
Xpo1 vddr 0 ps pso tapload
Xpo2 vddr 0 pso prsto tapload
Xdo1 vddr 0 ds dso tapload
Xdo2 vddr 0 dso do_d tapload
Xr2o vdd 0 refo prsto r2o r2ob div2
Xpfdo vdd 0 r2o do_d prsto upo dno pfd
Xdzdo vdd 0 upo dno vdd 0 upgo dngo aupo adno dzd
* the pumps' switches as loads
Cgn upgn 0 0.5f
Cdn dngn 0 0.5f
Cgo upgo 0 0.5f
Cdo dngo 0 0.5f
* the reset states of both, held while the operating point is solved: the TSPC div2's dynamic nodes and
* rdiv2's nand stack node k3 have no DC path (as in the block tables' decks; rdiv2's signal nodes are held
* at their reset values, k3 itself is not)
.ic v(xr2n.mb)={vdd} v(xr2n.s)={vdd} v(xr2n.sf)={vdd} v(xr2n.sb)=0 v(r2n)=0
.ic v(xr2o.n1)=0 v(xr2o.n2)=0 v(xr2o.a)=0 v(xr2o.b)={vdd} v(xr2o.n3)=0 v(xr2o.n4)=0 v(r2o)=0
+ v(r2ob)={vdd}
.control
set noaskquit
tran 0.5p 25.5n 0 2p
let h = 0.5*v(vdd)[0]
* the set-up: each lane's pfd_rst falls at the three releases, and each r2 rises after them where planned
meas tran relo1 when v(prsto)=h fall=1
meas tran relo2 when v(prsto)=h fall=2
meas tran relo3 when v(prsto)=h fall=3
meas tran rel1 when v(prstn)=h fall=1
meas tran rel2 when v(prstn)=h fall=2
meas tran rel3 when v(prstn)=h fall=3
meas tran dup when v(dn_d)=h rise=1
meas tran r2n1 when v(r2n)=h rise=1
meas tran r2n2 when v(r2n)=h rise=2
meas tran r2n3 when v(r2n)=h rise=3
meas tran r2n4 when v(r2n)=h rise=4
meas tran r2o1 when v(r2o)=h rise=1
meas tran r2o2 when v(r2o)=h rise=2
meas tran r2o3 when v(r2o)=h rise=3
meas tran r2o4 when v(r2o)=h rise=4
* set-up aims: releases at 3.1, 8.0, 13.5 ns (within 50 ps of the source), d at 23.6 ns, r2 rises after
* 5, 9, 17 and 25 ns within 0.2 ns (1 when met)
let aim_rel = abs(rel1-3.12n) lt 50p and abs(rel2-8.02n) lt 50p and abs(rel3-13.52n) lt 50p and abs(relo1-3.12n) lt 50p and abs(relo2-8.02n) lt 50p and abs(relo3-13.52n) lt 50p
let aim_d = abs(dup-23.62n) lt 50p
let aim_r2n = r2n1 gt 5n and r2n1 lt 5.2n and r2n2 gt 9n and r2n2 lt 9.2n and r2n3 gt 17n and r2n3 lt 17.2n and r2n4 gt 25n and r2n4 lt 25.2n
let aim_r2o = r2o1 gt 5n and r2o1 lt 5.2n and r2o2 gt 9n and r2o2 lt 9.2n and r2o3 gt 17n and r2o3 lt 17.2n and r2o4 gt 25n and r2o4 lt 25.2n
let h13_setup_ok = aim_rel and aim_d and aim_r2n and aim_r2o
echo "h13_setup_ok = $&h13_setup_ok"
* windows
let w1a = rel1
let w1b = r2n1 - 50p
let w2a = rel2
let w2b = r2n2 - 50p
let w3a = dup + 300p
let w3b = r2n4 - 50p
let v1a = relo1
let v1b = r2o1 - 50p
let v2a = relo2
let v2b = r2o2 - 50p
let v3a = dup + 300p
let v3b = r2o4 - 50p
* time above vdd/2 in each window, and the peaks
let un = v(upn) gt h
let dnh = v(dnn) gt h
let uo = v(upo) gt h
let doh = v(dno) gt h
meas tran un1 integ un from=w1a to=w1b
meas tran un2 integ un from=w2a to=w2b
meas tran un3 integ un from=w3a to=w3b
meas tran dn1 integ dnh from=w1a to=w1b
meas tran dn2 integ dnh from=w2a to=w2b
meas tran dn3 integ dnh from=w3a to=w3b
meas tran uo1 integ uo from=v1a to=v1b
meas tran uo2 integ uo from=v2a to=v2b
meas tran uo3 integ uo from=v3a to=v3b
meas tran do1 integ doh from=v1a to=v1b
meas tran do2 integ doh from=v2a to=v2b
meas tran do3 integ doh from=v3a to=v3b
meas tran pun1 max v(upn) from=w1a to=w1b
meas tran pun2 max v(upn) from=w2a to=w2b
meas tran pun3 max v(upn) from=w3a to=w3b
meas tran pdn1 max v(dnn) from=w1a to=w1b
meas tran pdn2 max v(dnn) from=w2a to=w2b
meas tran pdn3 max v(dnn) from=w3a to=w3b
meas tran puo1 max v(upo) from=v1a to=v1b
meas tran puo2 max v(upo) from=v2a to=v2b
meas tran puo3 max v(upo) from=v3a to=v3b
meas tran pdo1 max v(dno) from=v1a to=v1b
meas tran pdo2 max v(dno) from=v2a to=v2b
meas tran pdo3 max v(dno) from=v3a to=v3b
let h13_rdiv2_up_ps = 1e12*max(un1, max(un2, un3))
let h13_rdiv2_dn_ps = 1e12*max(dn1, max(dn2, dn3))
let h13_rdiv2_up_peak_mv = 1e3*max(pun1, max(pun2, pun3))
let h13_rdiv2_dn_peak_mv = 1e3*max(pdn1, max(pdn2, pdn3))
let h13_div2_up_ps = 1e12*max(uo1, max(uo2, uo3))
let h13_div2_dn_ps = 1e12*max(do1, max(do2, do3))
let h13_div2_up_peak_mv = 1e3*max(puo1, max(puo2, puo3))
let h13_div2_dn_peak_mv = 1e3*max(pdo1, max(pdo2, pdo3))
let h13_rdiv2_up_ps_e1 = 1e12*un1
let h13_rdiv2_up_ps_e2 = 1e12*un2
let h13_rdiv2_up_ps_e3 = 1e12*un3
let h13_div2_up_ps_e1 = 1e12*uo1
let h13_div2_up_ps_e2 = 1e12*uo2
let h13_div2_up_ps_e3 = 1e12*uo3
echo "h13_rdiv2_up_ps = $&h13_rdiv2_up_ps"
echo "h13_rdiv2_dn_ps = $&h13_rdiv2_dn_ps"
echo "h13_rdiv2_up_peak_mv = $&h13_rdiv2_up_peak_mv"
echo "h13_rdiv2_dn_peak_mv = $&h13_rdiv2_dn_peak_mv"
echo "h13_rdiv2_up_ps_e1 = $&h13_rdiv2_up_ps_e1"
echo "h13_rdiv2_up_ps_e2 = $&h13_rdiv2_up_ps_e2"
echo "h13_rdiv2_up_ps_e3 = $&h13_rdiv2_up_ps_e3"
echo "h13_div2_up_ps = $&h13_div2_up_ps"
echo "h13_div2_dn_ps = $&h13_div2_dn_ps"
echo "h13_div2_up_peak_mv = $&h13_div2_up_peak_mv"
echo "h13_div2_dn_peak_mv = $&h13_div2_dn_peak_mv"
echo "h13_div2_up_ps_e1 = $&h13_div2_up_ps_e1"
echo "h13_div2_up_ps_e2 = $&h13_div2_up_ps_e2"
echo "h13_div2_up_ps_e3 = $&h13_div2_up_ps_e3"
.endc
.end
