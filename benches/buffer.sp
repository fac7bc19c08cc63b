* buffer: the clock's duty at the spine's input over mismatch (duty_lo_pct, duty_hi_pct; specification).
* The ring with outbuf on p3/n3 and the spine load on out; p1/n1 drive the sampler (tracking, ref low) and
* p2/n2 the divider's tap inverters (tapload.sp), as in the loop. One transient, paused between segments:
* a 4-step band search at vstart, a secant on vctl to ftarget, the nominal ring, one segment for each seed
* (every transistor of ring and buffer gets a delvtrand drawn with sigma = sigvt/sqrt(nfin)), and the
* nominal ring again. Each segment starts from the state the last one left, so only the first starts up.
* Each seed's offsets move the ring by several %, which the loop would take out: from its frequency at
* the nominal vctl, one vctl step with the secant's slope brings it back near ftarget before its duty
* (a second or third step where the duty segment's frequency is more than ftol2 off).
* A duty is the high time over the period at vdd/2 at out, over ncyc whole cycles after tsd of settling.
* The probes then run in a circuit of their own. Run cost and the comparison behind each window and the
* step: doc/buffer.md.
* ngspice reports the transient's first pause as "Too many iterations without convergence"; it goes on
* from there as from every later pause.
* Run from a folder holding header.spice, cells.spice (ring, outbuf, sampler) and .spiceinit
* (benches/buffer.py sets it up and reads the lines echoed below).
.include header.spice
.include cells.spice
.include tapload.sp

.param ftarget=4.5e9   $ the row's ring frequency
.param vstart=0.35     $ band search here, the middle of the conventional 0.20-0.50 V window
.param dvs=0.03        $ the secant's first step
.param ftol=5e-4       $ the secant stops this close to ftarget
.param nsec=6          $ and after this many steps at most
.param nseeds=64
.param mring=1 mbuf=1  $ weights of the ring's and the buffer's offsets: 1 here; a split by hand sets one to 0
.param ncyc=2          $ whole cycles in each duty: one cycle repeats the next within about 0.01-0.02 %
.param tsf=0.8n        $ settling after a band or vctl change
.param tmf=1.1n        $ frequency window: two periods down to 1.9 GHz after the first rise
.param tsd=0.3n        $ settling after a retune step, before the duty
.param tsr=0.05n       $ settling after a mismatch change, before the retune's frequency
.param tmr=0.42n       $ retune's frequency window: a period and a half down to 3.6 GHz
.param mcyc=1.3        $ duty window beyond ncyc cycles: the first rise's wait, and periods 10 % long
.param npw=6           $ whole cycles in the nominal's outbuf power
.param ftol2=4e-3     $ a seed's duty segment this far off ftarget takes another vctl step
.param tmax=2p         $ maximum step: 111 points a cycle at 4.5 GHz
.param tstop=400n      $ beyond the last segment: the run is paused there, never finished
.csparam vsup={vdd}
.csparam vh={vdd/2}
.csparam sigvt={sigvt}
.csparam ftarget={ftarget}
.csparam vstart={vstart}
.csparam dvs={dvs}
.csparam ftol={ftol}
.csparam nsec={nsec}
.csparam nseeds={nseeds}
.csparam mring={mring}
.csparam mbuf={mbuf}
.csparam ncyc={ncyc}
.csparam tsf={tsf}
.csparam tmf={tmf}
.csparam tsd={tsd}
.csparam tsr={tsr}
.csparam tmr={tmr}
.csparam mcyc={mcyc}
.csparam npw={npw}
.csparam ftol2={ftol2}
.csparam tmax={tmax}
.csparam tstop={tstop}

* the clock spine's first stage: four BUFx12f_ASAP7_75t_R inputs (12 fins each side, the kit's cell
* netlist) drawn as one 48-fin inverter, and 20 fF of wire
.subckt spine vdd vss a
Np y a vdd vdd pmos_rvt l=20n nfin=48
Nn y a vss vss nmos_rvt l=20n nfin=48
Cwire a vss {20e-15*cscale}
.ends spine

Vdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}      $ outbuf's own supply, for its power
Vld vddl 0 {vdd}       $ the spine's own supply
Vc vctl 0 {vstart}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vref ref 0 0
Xring vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring
Xsam vdd 0 ref p1 n1 sp sn sampler
Xt2p vdd 0 p2 t2p tapload
Xt2n vdd 0 n2 t2n tapload
Xbuf vddb 0 p3 n3 out outbuf
Xsp vddl 0 out spine

* the ring's start (its rails apart, as the loop's lean decks)
.ic v(p1)=0 v(n1)={vdd} v(p2)={vdd} v(n2)=0 v(p3)=0 v(n3)={vdd}
* chgtol as in the loop: the default 1e-14 C stops 7 nm decks with "timestep too small"
.options method=trap chgtol=1e-17

.control
echo "setup sigvt $&sigvt seeds $&nseeds cycles $&ncyc ftarget $&ftarget tmax $&tmax mring $&mring mbuf $&mbuf"
* the loop's vectors live in const until the transient's plot takes them over
setplot const

* --- band search at vstart: four trials, the lowest band that reaches ftarget (as the logic's search)
let tn = 0
let nseg = 0
let code = 0
let bit = 8
dowhile bit > 0.5
  let trial = code + bit - 1
  let x3 = floor(trial/8)
  let x2 = floor((trial - 8*x3)/4)
  let x1 = floor((trial - 8*x3 - 4*x2)/2)
  let x0 = trial - 8*x3 - 4*x2 - 2*x1
  let y0 = x0*vsup
  let y1 = x1*vsup
  let y2 = x2*vsup
  let y3 = x3*vsup
  alter vb0 = $&y0
  alter vb1 = $&y1
  alter vb2 = $&y2
  alter vb3 = $&y3
  let tn = tn + tsf + tmf
  delete all
  stop when time = $&tn
  if nseg = 0
    save v(out) i(vbuf) v(p1) v(n1)
    tran 0.5p $&tstop 0 $&tmax
  else
    resume
  end
  let nseg = nseg + 1
  let tl = time[length(time)-1]
  if tl < tn - 1p
    echo "ERROR: segment $&nseg ends at $&tl, before $&tn"
  end
  let td = tn - tmf
  meas tran ra when v(out)=$&vh rise=1 td=$&td
  meas tran rb when v(out)=$&vh rise=3 td=$&td
  let fr = 2/(rb - ra)
  echo "search band $&trial vctl $&vstart freq $&fr"
  if fr < ftarget
    let code = code + bit
  end
  let bit = bit/2
end
let x3 = floor(code/8)
let x2 = floor((code - 8*x3)/4)
let x1 = floor((code - 8*x3 - 4*x2)/2)
let x0 = code - 8*x3 - 4*x2 - 2*x1
let y0 = x0*vsup
let y1 = x1*vsup
let y2 = x2*vsup
let y3 = x3*vsup
alter vb0 = $&y0
alter vb1 = $&y1
alter vb2 = $&y2
alter vb3 = $&y3

* --- secant on vctl in that band
let v0 = vstart
let v1 = vstart
let f0 = 0
let f1 = 0
let it = 0
let go = 1
dowhile go > 0.5
  alter vc = $&v1
  let tn = tn + tsf + tmf
  delete all
  stop when time = $&tn
  resume
  let nseg = nseg + 1
  let tl = time[length(time)-1]
  if tl < tn - 1p
    echo "ERROR: segment $&nseg ends at $&tl, before $&tn"
  end
  let td = tn - tmf
  meas tran ra when v(out)=$&vh rise=1 td=$&td
  meas tran rb when v(out)=$&vh rise=3 td=$&td
  let f0 = f1
  let f1 = 2/(rb - ra)
  echo "secant band $&code vctl $&v1 freq $&f1"
  let it = it + 1
  * the first two points, dvs apart, for the seeds' slope
  if it = 1
    let va = v1
    let fa1 = f1
  end
  if it = 2
    let vb = v1
    let fb1 = f1
  end
  let vn = v1
  if it = 1
    let vn = v1 - dvs
    if f1 < ftarget
      let vn = v1 + dvs
    end
  else
    if f1 = f0
      let go = 0
    else
      let vn = v1 + (ftarget - f1)*(v1 - v0)/(f1 - f0)
    end
  end
  if vn < 0
    let vn = 0
  end
  if vn > vsup
    let vn = vsup
  end
  if abs(f1/ftarget - 1) < ftol
    if it > 1
      let go = 0
    end
  end
  if it > nsec
    let go = 0
  end
  if go > 0.5
    let v0 = v1
    let v1 = vn
  end
end
* the seeds' slope: a chord to whichever of the first two points lies farther from vnom, since the last
* two can lie a mV apart, where a 1e-4 error in either frequency moves their slope by 20 %
let kv = (f1 - fa1)/(v1 - va)
if abs(vb - v1) > abs(va - v1)
  let kv = (f1 - fb1)/(v1 - vb)
end
let vnom = v1
echo "chosen band $&code vctl $&v1 freq $&f1 kv $&kv"

* --- the nominal ring, then one segment a seed, then the nominal ring again
let tmd = (ncyc + mcyc)/ftarget
let ksum = 0
let kn = 0
let k = 0
dowhile k <= nseeds + 1
  * mismatch: mm = 1 for the seeds, 0 for the nominal segments
  let mm = 1
  if k = 0
    let mm = 0
  end
  if k > nseeds
    let mm = 0
  end
  if mm > 0.5
    setseed $&k
  end
  * every transistor of ring and buffer, grouped by fins (none has m > 1); benches/buffer.py checks this
  * list against the netlist
  * ring
  let s = mring*sigvt/sqrt(104)
  foreach d xring.nst
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mring*sigvt/sqrt(48)
  foreach d xring.npp1 xring.npn1 xring.nnp1 xring.nnn1 xring.npp2 xring.npn2 xring.nnp2 xring.nnn2 xring.npp3 xring.npn3 xring.nnp3 xring.nnn3
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mring*sigvt/sqrt(24)
  foreach d xring.nnd
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mring*sigvt/sqrt(16)
  foreach d xring.nk1a xring.nk1b xring.nk1c xring.nk1d xring.nk2a xring.nk2b xring.nk2c xring.nk2d xring.nk3a xring.nk3b xring.nk3c xring.nk3d xring.npd xring.npm xring.ns3_p1 xring.ns3_n1 xring.ns3_p2 xring.ns3_n2 xring.ns3_p3 xring.ns3_n3
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mring*sigvt/sqrt(8)
  foreach d xring.nvp xring.ns2_p1 xring.ns2_n1 xring.ns2_p2 xring.ns2_n2 xring.ns2_p3 xring.ns2_n3
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mring*sigvt/sqrt(4)
  foreach d xring.nvn xring.ns1_p1 xring.ns1_n1 xring.ns1_p2 xring.ns1_n2 xring.ns1_p3 xring.ns1_n3
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mring*sigvt/sqrt(2)
  foreach d xring.nb xring.ns0_p1 xring.ns0_n1 xring.ns0_p2 xring.ns0_n2 xring.ns0_p3 xring.ns0_n3
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mring*sigvt/sqrt(1)
  foreach d xring.npf
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  * buffer
  let s = mbuf*sigvt/sqrt(30)
  foreach d xbuf.n5p xbuf.n5n
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mbuf*sigvt/sqrt(12)
  foreach d xbuf.n4p xbuf.n4n
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mbuf*sigvt/sqrt(5)
  foreach d xbuf.n3p xbuf.n3n xbuf.nt3p xbuf.nt3n
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mbuf*sigvt/sqrt(3)
  foreach d xbuf.nip xbuf.njp
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mbuf*sigvt/sqrt(2)
  foreach d xbuf.n2p xbuf.n2n xbuf.nt2p xbuf.nt2n
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  let s = mbuf*sigvt/sqrt(1)
  foreach d xbuf.nin xbuf.njn xbuf.nxap xbuf.nxan xbuf.nxbp xbuf.nxbn
    let r = mm*sgauss(0)*s
    alter n.$d delvtrand = r
  end
  * end of the mismatch list
  * retune: the offsets move the ring's frequency by several %, which the loop would take out. Its
  * frequency at the nominal vctl, one step with the mean of the slopes met so far (the secant's and the
  * seeds'), then the duty segment; where that segment's frequency is more than ftol2 off, a secant step
  * on this seed's own points and the duty again. The ring's period is read where p1 and n1 cross, whose
  * first crossing comes within half a period and follows the offsets at once, where out lags by outbuf
  alter vc = $&vnom
  let tn = tn + tsr + tmr
  delete all
  stop when time = $&tn
  resume
  let nseg = nseg + 1
  let tl = time[length(time)-1]
  if tl < tn - 1p
    echo "ERROR: segment $&nseg ends at $&tl, before $&tn"
  end
  let td = tn - tmr
  meas tran ca when v(p1)=v(n1) cross=1 td=$&td
  meas tran cb when v(p1)=v(n1) cross=3 td=$&td
  let fq = 1/(cb - ca)
  let vp = vnom
  let vs = vnom + (ftarget - fq)*(1 + kn)/(kv + ksum)
  let steps = 0
  let again = 1
  dowhile again > 0.5
    if vs < 0
      let vs = 0
    end
    if vs > vsup
      let vs = vsup
    end
    alter vc = $&vs
    let tn = tn + tsd + tmd
    delete all
    stop when time = $&tn
    resume
    let nseg = nseg + 1
    let steps = steps + 1
    let tl = time[length(time)-1]
    if tl < tn - 1p
      echo "ERROR: segment $&nseg ends at $&tl, before $&tn"
    end
    * duty over ncyc whole cycles from the first rise after the settling
    let t0 = tn - tmd
    let hs = 0
    let j = 1
    dowhile j <= ncyc + 1
      meas tran ra when v(out)=$&vh rise=$&j td=$&t0
      if j = 1
        let r1 = ra
      end
      if j > 1
        if ra <= fp
          echo "ERROR: segment $&nseg: rise $&j at $&ra is not after the last fall at $&fp"
        end
      end
      if j <= ncyc
        meas tran fa when v(out)=$&vh fall=$&j td=$&r1
        if fa <= ra
          echo "ERROR: segment $&nseg: fall $&j at $&fa is not after its rise at $&ra"
        end
        let hs = hs + fa - ra
        let fp = fa
      end
      let j = j + 1
    end
    let fr = ncyc/(ra - r1)
    * a seed's first step, where it is over 5 mV, adds its slope to the mean
    if steps = 1
      if mm > 0.5
        if abs(vs - vnom) > 5m
          let ksum = ksum + (fr - fq)/(vs - vnom)
          let kn = kn + 1
        end
      end
    end
    let again = 0
    if abs(fr/ftarget - 1) > ftol2
      if steps < 3
        if abs(fr - fq) > 0
          let again = 1
          let vn = vs + (ftarget - fr)*(vs - vp)/(fr - fq)
          let vp = vs
          let fq = fr
          let vs = vn
        end
      end
    end
  end
  let duty = 100*hs/(ra - r1)
  if k = 0
    * outbuf's power over npw cycles more: over one, the supply current's spikes between time points
    * move the mean by a few %
    let tn = tn + (npw + mcyc)/ftarget
    delete all
    stop when time = $&tn
    resume
    let nseg = nseg + 1
    let tl = time[length(time)-1]
    if tl < tn - 1p
      echo "ERROR: segment $&nseg ends at $&tl, before $&tn"
    end
    let t0 = tn - (npw + mcyc)/ftarget
    let np1 = npw + 1
    meas tran pa when v(out)=$&vh rise=1 td=$&t0
    meas tran pb when v(out)=$&vh rise=$&np1 td=$&t0
    meas tran ib avg i(vbuf) from=$&pa to=$&pb
    let pw = -1000*ib*vsup
    echo "nominal duty_pct $&duty freq $&fr buffer_power_mw $&pw vctl $&vs"
  end
  if mm > 0.5
    echo "sample $&k seed $&k duty_pct $&duty freq $&fr vctl $&vs steps $&steps"
  end
  if k > nseeds
    echo "repeat duty_pct $&duty freq $&fr vctl $&vs"
  end
  let k = k + 1
end
let npts = length(time)
echo "done segments $&nseg time $&tl points $&npts"

* --- probes: the shift in gate voltage at the current of vgs = vdd/2 that delvtrand = sigvt gives, on twins
* of the buffer's input devices, one of each pair with delvtrand = sigvt. They sit in a circuit of their own
* after the transient: in the ring's circuit they cost a transistor evaluation a point each, and the dc
* sweep's operating point of the whole ring needed gmin or source stepping, whose failure warnings vary
* with the state the transient left
circbyline * buffer: probes
circbyline .include header.spice
circbyline Vgn gn 0 0
circbyline Vdn dn 0 {vdd}
circbyline Vdn2 dn2 0 {vdd}
circbyline Npbn dn gn 0 0 nmos_rvt l=20n nfin=1
circbyline Npbn2 dn2 gn 0 0 nmos_rvt l=20n nfin=1
circbyline Vgp gp 0 {vdd}
circbyline Vdp dp 0 0
circbyline Vdp2 dp2 0 0
circbyline Npbp dp gp vdd vdd pmos_slvt l=20n nfin=3
circbyline Npbp2 dp2 gp vdd vdd pmos_slvt l=20n nfin=3
circbyline Vdd vdd 0 {vdd}
circbyline .end
alter npbn2 delvtrand = sigvt
alter npbp2 delvtrand = sigvt
dc vgn 0 $&vsup 1m
meas dc pi0 find i(vdn) at=$&vh
meas dc pvg when i(vdn2)=$&pi0
let pdv = 1000*(vh - pvg)
echo "probe nmos_rvt nfin 1 delvtrand_v $&sigvt gate_shift_mv $&pdv"
dc vgp 0 $&vsup 1m
meas dc pi0 find i(vdp) at=$&vh
meas dc pvg when i(vdp2)=$&pi0
let pdv = 1000*(pvg - vh)
echo "probe pmos_slvt nfin 3 delvtrand_v $&sigvt gate_shift_mv $&pdv"
.endc
.end
