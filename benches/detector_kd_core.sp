* detector_kd_core: included by detector_tb.sp (pw = 4) and detector_tb_pw3.sp (pw = 3), which set pwc.
* The detector's charge into vctl (held at 0.35 V by a source) over one reference cycle against the
* phase of an ideal differential 5 GHz drive on p and n (sine over the ring's tap swing, 0.37 vdd to
* 0.985 vdd, 0.26-0.69 V at tt, opposite phase) relative to ref's rising (hold) edge:
* p = vm + va sin(2 pi 5 GHz t + ph), n = vm - va sin(...); with 5 whole VCO cycles before the hold edge
* at 1 ns, ph is the VCO phase at that edge. The whole detector on the ring's own waveform is measured by
* benches/characterise.py (bench model); this sine is its stand-in among the block decks. The cycle integrated runs from
* 0.9 ns to 4.9 ns (ref falls at 3 ns, period 4 ns); every run is checked to reach 4.9 ns.
* A coarse sweep in 60 degree steps brackets the zero where the charge falls with phase (the
* negative-feedback zero for this cell's sign and a ring whose early phase must lower vctl); three
* bisections narrow it to 7.5 degrees and place the zero by interpolation; two runs at the zero +-1.5
* degrees give the slope there (central difference) and the zero's final place. The charge saturates
* (the gm cell's pair is linear over only ~+-0.05 rad), so the slope is taken this close to the zero.
* Prints detector_q_fc_<ph>, detector_zero_deg, detector_kd_c_per_rad (the slope, C per VCO radian,
* = K_d/f_ref), detector_kd_ua_per_rad (K_d at 250 MHz), detector_failures (runs or measures that failed).
* Max step 1 ps: 2 ps moved the charge by 2 %, 0.5 ps by 0.4 % (recorded at tt, pw = 4, ph = 0).
.include ../blocks/sampler.sp
.include ../blocks/pulser.sp
.include ../blocks/gmcell.sp
.include ../blocks/detector.sp
.param ph=0
.param b0={pwc - 2*floor(pwc/2)} b1={floor(pwc/2) - 2*floor(pwc/4)} b2={floor(pwc/4)}
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 0.995n 10p 10p 1.99n 4n)   $ 50 % at 1.0 ns (hold edge), falls at 3.0 ns
Ven en 0 {vdd}
Vpw0 pw0 0 {b0*vdd}
Vpw1 pw1 0 {b1*vdd}
Vpw2 pw2 0 {b2*vdd}
Iref vdd ib 10u                               $ the bias convention: 10 uA into an nfin=2 lvt diode
Nref ib ib 0 0 nmos_lvt l=20n nfin=2
.param vm={0.6775*vdd} va={0.3075*vdd}             $ the ring's tap swing, 0.37 vdd to 0.985 vdd
Bp p 0 v = {vm} + {va}*sin(2*pi*5e9*time + {ph}*pi/180)
Bn n 0 v = {vm} - {va}*sin(2*pi*5e9*time + {ph}*pi/180)
Vctl vctl 0 0.35
Xd vdd 0 ref p n en pw0 pw1 pw2 ib vctl detector
.options method=trap
.control
set nfail = 0
* one cycle at phase $phx: result in variable qx (fC); a run that stops early or a failed measure counts
set qlist = ( )
foreach phd 0 60 120 180 240 300
  alterparam ph = $phd
  reset
  tran 1p 4.9n 0 1p
  let tlast = time[length(time)-1]
  let q = 1e9
  meas tran q integ i(vctl) from=0.9n to=4.9n
  if q = 1e9 or tlast < 4.899n
    set nfail = 1
  end
  let qf = q*1e15
  echo "detector_q_fc_$phd = $&qf"
  set qlist = ( $qlist $&qf )
  destroy all
end
* bracket: consecutive points (wrapping 300 -> 360) with q > 0 then q <= 0
set qlist = ( $qlist $qlist[1] )
let k = 0
let pa = -1
let qa = 0
foreach qv $qlist
  let qb = $qv
  if k > 0
    if qa > 0 and qb le 0
      let pa = 60*(k - 1)
      let qpa = qa
      let qpb = qb
    end
  end
  let qa = qb
  let k = k + 1
end
if pa < 0
  echo "ERROR: no falling zero found"
  set nfail = 1
  let pa = 0
  let qpa = 1
  let qpb = -1
end
set a = "$&pa"
set qa = "$&qpa"
set qb = "$&qpb"
let pb = pa + 60
set b = "$&pb"
* three bisections
foreach it 1 2 3
  let pm = ($a + $b)/2
  alterparam ph = $&pm
  reset
  tran 1p 4.9n 0 1p
  let tlast = time[length(time)-1]
  let q = 1e9
  meas tran q integ i(vctl) from=0.9n to=4.9n
  if q = 1e9 or tlast < 4.899n
    set nfail = 1
  end
  let qf = q*1e15
  echo "detector_q_fc_$&pm = $&qf"
  if qf > 0
    set a = "$&pm"
    set qa = "$&qf"
  else
    set b = "$&pm"
    set qb = "$&qf"
  end
  destroy all
end
let pa = $a
let pb = $b
let qa = $qa
let qb = $qb
let z1 = pa + (pb - pa)*qa/(qa - qb)
set z1 = "$&z1"
set qlist = ( )
foreach dd -1.5 1.5
  let pm = $z1 + $dd
  alterparam ph = $&pm
  reset
  tran 1p 4.9n 0 1p
  let tlast = time[length(time)-1]
  let q = 1e9
  meas tran q integ i(vctl) from=0.9n to=4.9n
  if q = 1e9 or tlast < 4.899n
    set nfail = 1
  end
  let qf = q*1e15
  echo "detector_q_fc_$&pm = $&qf"
  set qlist = ( $qlist $&qf )
  destroy all
end
let qm = $qlist[1]
let qp = $qlist[2]
let slope = (qp - qm)/(3*pi/180)
let zdeg = $z1 - ((qp + qm)/2)/slope*180/pi
let kd_c = slope*1e-15
let kd_ua = kd_c*250e6*1e6
echo "detector_zero_deg = $&zdeg"
echo "detector_kd_c_per_rad = $&kd_c"
echo "detector_kd_ua_per_rad = $&kd_ua"
echo "detector_failures = $nfail"
.endc
.end
