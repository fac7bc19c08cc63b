* det_curve -- the detector's charge per cycle against the ring's phase, one cycle a (phase, code) point
* (architecture section 7; review H12). Sampler, pulser, gm cell and the real filter on the bias block, the
* reference divide-by-2's clock input chain on ref, the reference through two tapload inverters from the
* bench's source (F5).
* With live = 1 the ring itself runs at band bb0..bb3 and vctl, its other taps loaded by the tap-loading
* rule; with live = 0 p1 and n1 come from sources that replay the ring's measured tap waveforms at that band
* and vctl (a Fourier series of nh = 11 harmonics at wr, fitted by benches/det_curve.py). The step writes
* det_run.spice: the run's .param lines, the source rs (reference rises) and pw0..pw2 (the code of each
* cycle, changed in the middle of ref's low half). Each cycle prints one line, read by det_curve.py:
*   detcyc K TREF C0 C1 PUL_RISE PUL_FALL Q PW0 PW1 PW2
* (ref's rising edge at the sampler's pin through vdd/2; the rising zero crossings of p1 - n1 before and
* after it; the pulse's edges through vdd/2; the charge into the filter from TREF - 0.15 ns over one cycle;
* the code bits at TREF in V; -1, or 999 for Q, where a measure failed).
* Run from a folder holding header.spice, cells.spice (sampler, pulser, gmcell, lpf, bias, ring),
* r2ck.spice (rdiv2's clock input chain, written by benches/characterise.py), det_run.spice, tapload.sp and
* .spiceinit.
.include header.spice
.include cells.spice
.include det_run.spice
.include tapload.sp
.include r2ck.spice

.csparam ncyc={ncyc}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam cyc={cycle}
.csparam tvco={tvco}
.csparam live={live}
.csparam vctl={vctl}

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Xbias vdd 0 vdd ib_gm ib_cp vmid bias

.if (live == 1)
* ring at its band and vctl
Vc vctl 0 {vctl}
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vb3 b3 0 {bb3*vdd}
Xring vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring
Xl_p2 vdd 0 p2 ly_p2 tapload
Xl_n2 vdd 0 n2 ly_n2 tapload
Xl_p3 vdd 0 p3 ly_p3 tapload
Xl_n3 vdd 0 n3 ly_n3 tapload
.ic v(p1)=0 v(n1)={vdd} v(p2)={vdd} v(n2)=0 v(p3)=0 v(n3)={vdd}
.else
* replayed taps: a B source sets no breakpoints, so the step follows the circuit, not the waveform
Bp1 p1 0 V = {pdc}
+ + {pa1}*cos(1*{wr}*time) + {pb1}*sin(1*{wr}*time) + {pa2}*cos(2*{wr}*time) + {pb2}*sin(2*{wr}*time)
+ + {pa3}*cos(3*{wr}*time) + {pb3}*sin(3*{wr}*time) + {pa4}*cos(4*{wr}*time) + {pb4}*sin(4*{wr}*time)
+ + {pa5}*cos(5*{wr}*time) + {pb5}*sin(5*{wr}*time) + {pa6}*cos(6*{wr}*time) + {pb6}*sin(6*{wr}*time)
+ + {pa7}*cos(7*{wr}*time) + {pb7}*sin(7*{wr}*time) + {pa8}*cos(8*{wr}*time) + {pb8}*sin(8*{wr}*time)
+ + {pa9}*cos(9*{wr}*time) + {pb9}*sin(9*{wr}*time) + {pa10}*cos(10*{wr}*time) + {pb10}*sin(10*{wr}*time)
+ + {pa11}*cos(11*{wr}*time) + {pb11}*sin(11*{wr}*time)
Bn1 n1 0 V = {ndc}
+ + {na1}*cos(1*{wr}*time) + {nb1}*sin(1*{wr}*time) + {na2}*cos(2*{wr}*time) + {nb2}*sin(2*{wr}*time)
+ + {na3}*cos(3*{wr}*time) + {nb3}*sin(3*{wr}*time) + {na4}*cos(4*{wr}*time) + {nb4}*sin(4*{wr}*time)
+ + {na5}*cos(5*{wr}*time) + {nb5}*sin(5*{wr}*time) + {na6}*cos(6*{wr}*time) + {nb6}*sin(6*{wr}*time)
+ + {na7}*cos(7*{wr}*time) + {nb7}*sin(7*{wr}*time) + {na8}*cos(8*{wr}*time) + {nb8}*sin(8*{wr}*time)
+ + {na9}*cos(9*{wr}*time) + {nb9}*sin(9*{wr}*time) + {na10}*cos(10*{wr}*time) + {nb10}*sin(10*{wr}*time)
+ + {na11}*cos(11*{wr}*time) + {nb11}*sin(11*{wr}*time)
.endif

* reference driver
Xri1 vddr 0 rs rsb tapload
Xri2 vddr 0 rsb ref tapload

* the detector
Xs vdd 0 ref p1 n1 sp sn sampler
Xp vdd 0 ref vdd pw0 pw1 pw2 pul pulser
Xg vdd 0 sp sn pul ib_gm gout gmcell
Vq gout vf 0
* charge meter: the current into vf integrated on 1 fF from 0 V, 1 V a fC. meas integ picks Simpson's or the
* trapezoid rule segment by segment, which moved a cycle's charge by 1.5 aC between runs of one waveform.
Fq 0 qi Vq 1
Cq qi 0 1f
.ic v(qi)=0
Xf vf 0 vmid 0 fz lpf
.ic v(vf)={vctl} v(fz)={vctl}

* the reference divide-by-2 as ref's load: its clock input chain (r2ck.spice), all of it that ref sees
Xr2 vdd 0 ref rdiv2_ck

* Operating point hold. The pulser's delay-trim nodes k0-k2 float when their code bit is off: its state
* with ref low, or the operating point failed at ss for vctl 0.350-0.351 V.
.ic v(xp.q1)={vdd} v(xp.q2)=0 v(xp.q3)={vdd} v(xp.q4)=0 v(xp.q5)={vdd} v(xp.refd)=0
+ v(xp.c)={vdd} v(xp.h)=0 v(xp.s)=0 v(xp.x)=0 v(xp.eb)={vdd} v(xp.k0)=0 v(xp.k1)=0 v(xp.k2)=0
+ v(xp.pb)={vdd} v(xp.g1)=0 v(pul)=0
* The rest of ref's logic at ref low (driver, rdiv2's chain, the sampler's clocks), the bias's enable and
* the gm cell's pulse inverter. Without them dynamic and true gmin stepping failed at ss 0 C 0.665 V for
* the second curve's vctl (0.192 V), and in 29 of 875 vctl, phase and code points over the corners.
.ic v(rsb)={vdd} v(ref)=0 v(xr2.c1)={vdd} v(xr2.c2)=0 v(xr2.c3)={vdd} v(xs.ckb)={vdd} v(xs.ckd)=0
+ v(xbias.enb)=0 v(xg.pulb)={vdd}

Bd d1 0 V = v(p1) - v(n1)
.save v(ref) v(d1) v(pul) v(pw0) v(pw1) v(pw2) i(vq) v(vdd) v(qi)
* rshunt (1 TOhm from every node, under 1 pA) gives the pulser's dynamic nodes a path at the operating point
.options method=trap chgtol=1e-17 rshunt=1e12
.control
set noaskquit
tran 0.5p $&tstop 0 $&tmax
rusage tranpoints
let hv = 0.5*v(vdd)[0]
echo "detsetup live $&live vctl $&vctl ncyc $&ncyc cycle $&cyc tvco $&tvco tstop $&tstop"
let k = 1
while k le ncyc
  let tr = -1
  let c0 = -1
  let c1 = -1
  let pr = -1
  let pf = -1
  let q = 999
  let b0 = -1
  let b1 = -1
  let b2 = -1
  meas tran tr when v(ref)=$&hv rise=$&k
  * three crossings from 1.5 periods before ref: a crossing within a time step after a search's start
  * can be missed, so c0, c1 are the pair that brackets ref
  let ca = -1
  let cb = -1
  let cc = -1
  let ta = tr - 1.5*tvco
  meas tran ca when v(d1)=0 rise=1 td=$&ta
  let tb = ca + 0.5*tvco
  meas tran cb when v(d1)=0 rise=1 td=$&tb
  let tc = cb + 0.5*tvco
  meas tran cc when v(d1)=0 rise=1 td=$&tc
  let c0 = cb
  let c1 = cc
  if cb > tr
    let c0 = ca
    let c1 = cb
  end
  meas tran pr when v(pul)=$&hv rise=$&k
  meas tran pf when v(pul)=$&hv fall=$&k
  let qa = tr - 0.15n
  let qb = qa + cyc
  let qa0 = 1e30
  let qb0 = 1e30
  meas tran qa0 find v(qi) at=$&qa
  meas tran qb0 find v(qi) at=$&qb
  if qa0 < 1e29
    if qb0 < 1e29
      let q = (qb0 - qa0) * 1e-15
    end
  end
  meas tran b0 find v(pw0) at=$&tr
  meas tran b1 find v(pw1) at=$&tr
  meas tran b2 find v(pw2) at=$&tr
  echo "detcyc $&k $&tr $&c0 $&c1 $&pr $&pf $&q $&b0 $&b1 $&b2"
  let k = k + 1
end
echo "detdone"
.endc
.end
