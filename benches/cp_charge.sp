* cp_charge -- the frequency loop's pump: charge per passed pulse and idle currents (review H11, H12)
* The pump as in the loop: ib from the bias block's ib_cp, upg and dng each driven through an inverter
* pair with the dead-zone detector's output-stage sizes and its load on them, outputs into the real filter
* with its hold open (as in lock), both filter nodes started at vc. A 0 V source sits in series with each
* output, so its current is what enters the filter node (positive into the node).
* One passed pulse a comparison, 8 ns apart: eight up pulses of widths w1..w8, then eight dn pulses of the
* same widths. The first comparison starts after a quiet stretch that gives the idle currents.
* Lines read by benches/cp_charge.py:
*   cpsetup VC HV
*   cpidle IV_A IZ_A                       (both inputs low, mean over the quiet stretch)
*   cpq K SIGN WIDTH_PS QV_C QZ_C          (charge into vctl and z over the comparison, less idle x tcmp)
*   cpdone
* (-1 where a measure failed.)
* Run from a folder holding header.spice, cells.spice (cp, lpf, bias), cp_run.spice (.param vc) and
* .spiceinit.
.include header.spice
.include cells.spice
.include cp_run.spice

.param tcmp=8n      $ comparison period: f_ref/2
.param t0=12n       $ first pulse; the idle currents are read over tq0..tq1 before it
.param tq0=3n
.param tq1=11n
.param tedge=4p     $ source ramps, before the inverter pair
.param tmax=20p     $ largest time step: 10p moved the charges by under 2 % (doc/pump.md)
.param w1=12p w2=16p w3=20p w4=35p w5=50p w6=80p w7=120p w8=200p
.param tdn={t0+8*tcmp}  $ first dn pulse
.csparam tstop={t0+16*tcmp}
.csparam tmax={tmax}
.csparam t0={t0}
.csparam tcmp={tcmp}
.csparam tq0={tq0}
.csparam tq1={tq1}
.csparam vc={vc}

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib_gm ib_cp vmid bias

* pulse sources: each width is set at vdd/2 of the source's ramps
Vu us 0 PWL(0 0
+ {t0+0*tcmp-tedge/2} 0 {t0+0*tcmp+tedge/2} {vdd} {t0+0*tcmp+w1-tedge/2} {vdd} {t0+0*tcmp+w1+tedge/2} 0
+ {t0+1*tcmp-tedge/2} 0 {t0+1*tcmp+tedge/2} {vdd} {t0+1*tcmp+w2-tedge/2} {vdd} {t0+1*tcmp+w2+tedge/2} 0
+ {t0+2*tcmp-tedge/2} 0 {t0+2*tcmp+tedge/2} {vdd} {t0+2*tcmp+w3-tedge/2} {vdd} {t0+2*tcmp+w3+tedge/2} 0
+ {t0+3*tcmp-tedge/2} 0 {t0+3*tcmp+tedge/2} {vdd} {t0+3*tcmp+w4-tedge/2} {vdd} {t0+3*tcmp+w4+tedge/2} 0
+ {t0+4*tcmp-tedge/2} 0 {t0+4*tcmp+tedge/2} {vdd} {t0+4*tcmp+w5-tedge/2} {vdd} {t0+4*tcmp+w5+tedge/2} 0
+ {t0+5*tcmp-tedge/2} 0 {t0+5*tcmp+tedge/2} {vdd} {t0+5*tcmp+w6-tedge/2} {vdd} {t0+5*tcmp+w6+tedge/2} 0
+ {t0+6*tcmp-tedge/2} 0 {t0+6*tcmp+tedge/2} {vdd} {t0+6*tcmp+w7-tedge/2} {vdd} {t0+6*tcmp+w7+tedge/2} 0
+ {t0+7*tcmp-tedge/2} 0 {t0+7*tcmp+tedge/2} {vdd} {t0+7*tcmp+w8-tedge/2} {vdd} {t0+7*tcmp+w8+tedge/2} 0)
Vd ds 0 PWL(0 0
+ {tdn+0*tcmp-tedge/2} 0 {tdn+0*tcmp+tedge/2} {vdd} {tdn+0*tcmp+w1-tedge/2} {vdd} {tdn+0*tcmp+w1+tedge/2} 0
+ {tdn+1*tcmp-tedge/2} 0 {tdn+1*tcmp+tedge/2} {vdd} {tdn+1*tcmp+w2-tedge/2} {vdd} {tdn+1*tcmp+w2+tedge/2} 0
+ {tdn+2*tcmp-tedge/2} 0 {tdn+2*tcmp+tedge/2} {vdd} {tdn+2*tcmp+w3-tedge/2} {vdd} {tdn+2*tcmp+w3+tedge/2} 0
+ {tdn+3*tcmp-tedge/2} 0 {tdn+3*tcmp+tedge/2} {vdd} {tdn+3*tcmp+w4-tedge/2} {vdd} {tdn+3*tcmp+w4+tedge/2} 0
+ {tdn+4*tcmp-tedge/2} 0 {tdn+4*tcmp+tedge/2} {vdd} {tdn+4*tcmp+w5-tedge/2} {vdd} {tdn+4*tcmp+w5+tedge/2} 0
+ {tdn+5*tcmp-tedge/2} 0 {tdn+5*tcmp+tedge/2} {vdd} {tdn+5*tcmp+w6-tedge/2} {vdd} {tdn+5*tcmp+w6+tedge/2} 0
+ {tdn+6*tcmp-tedge/2} 0 {tdn+6*tcmp+tedge/2} {vdd} {tdn+6*tcmp+w7-tedge/2} {vdd} {tdn+6*tcmp+w7+tedge/2} 0
+ {tdn+7*tcmp-tedge/2} 0 {tdn+7*tcmp+tedge/2} {vdd} {tdn+7*tcmp+w8-tedge/2} {vdd} {tdn+7*tcmp+w8+tedge/2} 0)

* drivers: the dead-zone detector's gate (one on pull-up of 1 fin, a 2-fin stack) and output stage
Nu1p ub us vdd vdd pmos_lvt l=20n nfin=1     $ dzd's gu: one 1-fin pull-up on
Nu1n ub us 0 0 nmos_lvt l=20n nfin=1         $ dzd's gu: a 3-stack of 2 fins, about one fin
Nu2p upg ub vdd vdd pmos_lvt l=20n nfin=2    $ dzd's Np6
Nu2n upg ub 0 0 nmos_lvt l=20n nfin=2        $ dzd's Nn6
Nu3p uf upg vdd vdd pmos_rvt l=20n nfin=1    $ load: dzd's flag-gate copy Npd6
Nu3n uf upg 0 0 nmos_lvt l=20n nfin=1        $ load: Nnd6
Nu4 uf upg 0 0 nmos_lvt l=20n nfin=4         $ load: the flag's set gate Nn16
Nd1p db ds vdd vdd pmos_lvt l=20n nfin=1     $ as Nu1p
Nd1n db ds 0 0 nmos_lvt l=20n nfin=1         $ as Nu1n
Nd2p dng db vdd vdd pmos_lvt l=20n nfin=2    $ dzd's Np12
Nd2n dng db 0 0 nmos_lvt l=20n nfin=2        $ dzd's Nn12
Nd3p df dng vdd vdd pmos_lvt l=20n nfin=1    $ load: Npd12
Nd3n df dng 0 0 nmos_lvt l=20n nfin=1        $ load: Nnd12
Nd4 df dng 0 0 nmos_lvt l=20n nfin=4         $ load: Nn19
Cw_ub ub 0 {cwire}
Cw_upg upg 0 {cwire}
Cw_uf uf 0 {cwire}
Cw_db db 0 {cwire}
Cw_dng dng 0 {cwire}
Cw_df df 0 {cwire}

* pump into the filter through the 0 V current sensors
Xq vdd 0 upg dng ib_cp qv qz cp
Vsv qv vctl 0
Vsz qz z 0
Xf vctl 0 vmid 0 z lpf
.ic v(vctl)={vc} v(z)={vc}

.save v(vdd) v(upg) v(dng) v(vctl) v(z) i(Vsv) i(Vsz)
.options method=trap chgtol=1e-17 rshunt=1e12
.control
set noaskquit
tran 0.5p $&tstop 0 $&tmax
rusage tranpoints
let hv = 0.5*v(vdd)[0]
echo "cpsetup $&vc $&hv"
let iv0 = -1
let iz0 = -1
meas tran iv0 avg i(Vsv) from=$&tq0 to=$&tq1
meas tran iz0 avg i(Vsz) from=$&tq0 to=$&tq1
echo "cpidle $&iv0 $&iz0"
let k = 1
while k le 16
  let ta = t0 + (k - 1)*tcmp - 1n
  let tb = ta + tcmp
  let tr = -1
  let tf = -1
  let qv = -1
  let qz = -1
  if k le 8
    let sg = 1
    meas tran tr when v(upg)=$&hv rise=1 from=$&ta to=$&tb
    meas tran tf when v(upg)=$&hv fall=1 from=$&ta to=$&tb
  else
    let sg = -1
    meas tran tr when v(dng)=$&hv rise=1 from=$&ta to=$&tb
    meas tran tf when v(dng)=$&hv fall=1 from=$&ta to=$&tb
  end
  meas tran qv integ i(Vsv) from=$&ta to=$&tb
  meas tran qz integ i(Vsz) from=$&ta to=$&tb
  let wps = 1e12*(tf - tr)
  let dqv = qv - iv0*tcmp
  let dqz = qz - iz0*tcmp
  if (tr eq -1) or (tf eq -1) or (qv eq -1) or (qz eq -1) or (iv0 eq -1) or (iz0 eq -1)
    let wps = -1
    let dqv = -1
    let dqz = -1
  end
  echo "cpq $&k $&sg $&wps $&dqv $&dqz"
  let k = k + 1
end
echo "cpdone"
.endc
.end
