* detector_zero: the 1 % rule. The detector's charge into vctl (held at 0.35 V) over one reference cycle
* at zero differential input (p and n driven by the same 5 GHz sine, so every switch still moves), and
* at full scale (p, n static and opposite: sp high / sn low, then the reverse), at pw = 4 and pw = 3.
* Prints detector_q0_fc_pw<c>, detector_qfs_fc_pw<c> (half the difference of the two full-scale charges)
* and detector_q0_pct_pw<c> = 100 q0 / qfs.
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/sampler.sp
.include ../blocks/pulser.sp
.include ../blocks/gmcell.sp
.include ../blocks/detector.sp
.param pwc=4 mode=0
.param b0={pwc - 2*floor(pwc/2)} b1={floor(pwc/2) - 2*floor(pwc/4)} b2={floor(pwc/4)}
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 0.995n 10p 10p 1.99n 4n)   $ 50 % at 1.0 ns (hold edge), falls at 3.0 ns
Ven en 0 {vdd}
Vpw0 pw0 0 {b0*vdd}
Vpw1 pw1 0 {b1*vdd}
Vpw2 pw2 0 {b2*vdd}
Iref vdd ib 10u                               $ the bias convention: 10 uA into an nfin=2 lvt diode
Nref ib ib 0 0 nmos_lvt l=20n nfin=2
* mode 0: p = n = the same sine; mode 1: p low, n high (sp high); mode 2: p high, n low (sn high)
Bp p 0 v = (mode == 0) ? {vdd}/2*(1 + sin(2*pi*5e9*time)) : ((mode == 1) ? 0 : {vdd})
Bn n 0 v = (mode == 0) ? {vdd}/2*(1 + sin(2*pi*5e9*time)) : ((mode == 1) ? {vdd} : 0)
Vctl vctl 0 0.35
Xd vdd 0 ref p n en pw0 pw1 pw2 ib vctl detector
.options method=trap chgtol=1e-18             $ the charges are aC: the default 1e-14 C let ~2 aC of integration error through at ff
.control
set nfail = 0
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
