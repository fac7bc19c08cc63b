* detector_zero: the 1 % rule. The detector's charge into vctl (held at 0.35 V) over one reference cycle
* at zero differential input (p and n driven by the same 5 GHz sine, so every switch still moves), and
* at full scale (p, n static and opposite: sp high / sn low, then the reverse), at pw = 4 and pw = 3.
* The drive spans the ring's tap swing (0.37 vdd to 0.985 vdd: 0.26-0.69 V at tt), and the sine's phase at
* the hold edge is found first (six short runs, then interpolation) so that sp, sn hold at 0.31 V, where the
* whole detector on the ring holds them at its lock point (benches/characterise.py, det_held_cm_v).
* Prints detector_zero_phase_deg, detector_q0_fc_pw<c>, detector_qfs_fc_pw<c> (half the difference of the
* two full-scale charges) and detector_q0_pct_pw<c> = 100 q0 / qfs.
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/sampler.sp
.include ../blocks/pulser.sp
.include ../blocks/gmcell.sp
.include ../blocks/detector.sp
.param pwc=4 mode=0 ph0=0
.param b0={pwc - 2*floor(pwc/2)} b1={floor(pwc/2) - 2*floor(pwc/4)} b2={floor(pwc/4)}
.param vlo={0.37*vdd} vhi={0.985*vdd}
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 0.995n 10p 10p 1.99n 4n)   $ 50 % at 1.0 ns (hold edge), falls at 3.0 ns
Ven en 0 {vdd}
Vpw0 pw0 0 {b0*vdd}
Vpw1 pw1 0 {b1*vdd}
Vpw2 pw2 0 {b2*vdd}
Iref vdd ib 10u                               $ the bias convention: 10 uA into an nfin=2 lvt diode
Nref ib ib 0 0 nmos_lvt l=20n nfin=2
* mode 0: p = n = the same sine; mode 1: p low, n high (sp high); mode 2: p high, n low (sn high)
Bp p 0 v = (mode == 0) ? {(vlo+vhi)/2 + (vhi-vlo)/2*sin(2*pi*5e9*time + ph0*pi/180)} : ((mode == 1) ? {vlo} : {vhi})
Bn n 0 v = (mode == 0) ? {(vlo+vhi)/2 + (vhi-vlo)/2*sin(2*pi*5e9*time + ph0*pi/180)} : ((mode == 1) ? {vhi} : {vlo})
Vctl vctl 0 0.35
Xd vdd 0 ref p n en pw0 pw1 pw2 ib vctl detector
.options method=trap chgtol=1e-18             $ the charges are aC: the default 1e-14 C let ~2 aC of integration error through at ff
.control
set nfail = 0
* phase of the hold edge: sp held 40 ps after it, against the sine's phase, interpolated at 0.31 V
alterparam pwc = 3
alterparam mode = 0
let hprev = -1
let pprev = 0
let pz = -1
foreach pd 0 20 40 60 80 100
  alterparam ph0 = $pd
  reset
  tran 1p 1.06n 0 1p
  let hv = -1
  meas tran hv find v(xd.sp) at=1.04n
  if hv < 0
    set nfail = 1
  end
  let pcur = $pd
  if pz < 0 and hprev > 0.31 and hv le 0.31
    let pz = pprev + (pcur - pprev)*(hprev - 0.31)/(hprev - hv)
  end
  let hprev = hv
  let pprev = pcur
  destroy all
end
if pz < 0
  echo "ERROR: the held level does not pass 0.31 V over 0-100 degrees"
  set nfail = 1
  let pz = 0
end
echo "detector_zero_phase_deg = $&pz"
alterparam ph0 = $&pz
foreach c 4 3
  alterparam pwc = $c
  foreach m 0 1 2
    alterparam mode = $m
    reset
    tran 1p 4.9n 0 1p
    let tlast = time[length(time)-1]
    let q = 1e9
    meas tran q integ i(vctl) from=0.9n to=4.9n
    if q = 1e9 or tlast < 4.899n
      set nfail = 1
    end
    if $m = 0
      let hcm = v(xd.sp)[length(time)-1]
      meas tran hcm find v(xd.sp) at=1.04n
      echo "detector_zero_held_v_pw$c = $&hcm"
    end
    let qf = q*1e15
    set q$m = "$&qf"
    destroy all
  end
  let q0 = $q0
  let qfs = ($q1 - $q2)/2
  let pct = 100*q0/qfs
  echo "detector_q0_fc_pw$c = $&q0"
  echo "detector_qfs_fc_pw$c = $&qfs"
  echo "detector_q0_pct_pw$c = $&pct"
end
echo "detector_failures = $nfail"
.endc
.end
