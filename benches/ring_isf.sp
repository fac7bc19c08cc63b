* ring_isf: the ring's impulse sensitivity function at the loop's operating point (architecture section 7).
* From the settled snapshot, one unkicked run and one run for each kicked node (p1, n1, the tail node vt)
* and size: nk kicks of charge qk, each a 2 ps current pulse, one every ncyc periods plus tper/nk, so the
* kicks walk once through the cycle. Each kick's phase step, against the unkicked run, gives Gamma at the
* kick's phase (benches/ringnoise.py reads the crossings of p1 - n1 from the raw files written here).
* The kicks alternate in sign: a starved ring keeps the charge it is given (Gamma has a large mean), and
* kicks of one sign moved it by a radian over the run, so later kicks landed off their planned phase.
* The linearity run kicks p1 with 2 qk at every third phase of the others (ring_kick.spice's Ikx2, nk/3
* kicks, one every ncyc periods plus 3 tper/nk) and stops after its last one.
* Every run carries every kick source, the unused ones at zero, so that all runs share their breakpoints.
* Run from a folder holding header.spice, cells.spice, ring_op.spice, ring_kick.spice and ring_ic.spice.
.include header.spice
.include cells.spice
.include ring_op.spice
.include ring_ic.spice
.include tapload.sp
.param kp1=0 kn1=0 kvt=0 kx2=0
.param tw=2p
.param ik={qk/(tw+1p)}
.param tk0={2.5*tper}
.param tslot={ncyc*tper + tper/nk}
.param tstop={tk0 + nk*tslot}
.include ring_kick.spice
.csparam tstop={tstop}
.csparam tstop2={tstop2}
.csparam tstep={tper/200}
Vdd vdd 0 {vdd}
Vc vctl 0 {vctl}
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vb3 b3 0 {bb3*vdd}
Xring vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring
Xl_p1 vdd 0 p1 y_p1 tapload
Xl_n1 vdd 0 n1 y_n1 tapload
Xl_p2 vdd 0 p2 y_p2 tapload
Xl_n2 vdd 0 n2 y_n2 tapload
Xl_p3 vdd 0 p3 y_p3 tapload
Xl_n3 vdd 0 n3 y_n3 tapload
Bd d 0 V = v(p1) - v(n1)
* kicks into p1, n1 and vt; ngspice names the ring's inner net xring.vt once flattened, so a source
* on that name reaches the tail node
Ikp1 0 p1 PULSE(0 {kp1*ik} {tk0} 1p 1p {tw} {2*tslot})
Ikp1m p1 0 PULSE(0 {kp1*ik} {tk0+tslot} 1p 1p {tw} {2*tslot})
Ikn1 0 n1 PULSE(0 {kn1*ik} {tk0} 1p 1p {tw} {2*tslot})
Ikn1m n1 0 PULSE(0 {kn1*ik} {tk0+tslot} 1p 1p {tw} {2*tslot})
Ikvt 0 xring.vt PULSE(0 {kvt*ik} {tk0} 1p 1p {tw} {2*tslot})
Ikvtm xring.vt 0 PULSE(0 {kvt*ik} {tk0+tslot} 1p 1p {tw} {2*tslot})
.options method=trap chgtol=1e-17 rshunt=1e12
* p1 - n1 for the crossings; the taps, vt and the tap loads' outputs for ring_noise.sp's bias points
.save v(d) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(xring.vt)
+ v(y_p1) v(y_n1) v(y_p2) v(y_n2) v(y_p3) v(y_n3)
.control
* trap, 200 points a cycle (jitter): unkicked, then each kicked node and size
tran 1p $&tstop 0 $&tstep
write isf_0.raw
destroy all
alterparam kp1=1
reset
tran 1p $&tstop 0 $&tstep
write isf_p1.raw
destroy all
alterparam kp1=0
alterparam kx2=2
reset
tran 1p $&tstop2 0 $&tstep
write isf_p1x2.raw
destroy all
alterparam kx2=0
alterparam kn1=1
reset
tran 1p $&tstop 0 $&tstep
write isf_n1.raw
destroy all
alterparam kn1=0
alterparam kvt=1
reset
tran 1p $&tstop 0 $&tstep
write isf_vt.raw
.endc
.end
