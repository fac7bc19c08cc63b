* cp_step -- vctl and z after one passed pulse of the frequency loop's pump, for the model's agreement (H11)
* The pump, its bias and its drivers as benches/cp_charge.sp (the bias block's ib_cp; the dead-zone
* detector's output stages and loads on upg and dng), into the real filter with its hold open, both nodes
* started at vc. One up pulse at tu and one dn pulse at td, each of set width w at the sources; three runs,
* w = 35, 50, 120 ps. For each pulse it prints the time t0 0.1 ns before it, its rise and fall at the pump's
* input (upg or dng at vdd/2), vctl and z at t0, and their steps from t0 at 0.2, 1 and 6 ns after the fall:
*   cpsetup VC
*   cpstep SIGN WSET T0_S TR_S TF_S V0 Z0 DV02 DZ02 DV1 DZ1 DV6 DZ6      (WSET as 35p)
*   cpdone
* (-1 where a measure failed.) Run from a folder holding header.spice, cells.spice (cp, lpf, bias),
* cp_run.spice (.param vc) and .spiceinit: ngspice -b cp_step.sp
.include header.spice
.include cells.spice
.include cp_run.spice

.param w=35p
.param tu=4n        $ up pulse; the bias block has settled at its operating point
.param td=14n       $ dn pulse, after the up pulse's 6 ns read
.param tedge=4p     $ source ramps, as cp_charge.sp
.csparam tu={tu}
.csparam td={td}
.csparam vc={vc}

Vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib_gm ib_cp vmid bias

* pulse sources, width set at vdd/2 of the ramps
Vu us 0 PWL(0 0 {tu-tedge/2} 0 {tu+tedge/2} {vdd} {tu+w-tedge/2} {vdd} {tu+w+tedge/2} 0)
Vd ds 0 PWL(0 0 {td-tedge/2} 0 {td+tedge/2} {vdd} {td+w-tedge/2} {vdd} {td+w+tedge/2} 0)

* drivers and loads as cp_charge.sp
Nu1p ub us vdd vdd pmos_lvt l=20n nfin=1     $ dzd's gate pull-up
Nu1n ub us 0 0 nmos_lvt l=20n nfin=1         $ dzd's gate stack, about one fin
Nu2p upg ub vdd vdd pmos_lvt l=20n nfin=2    $ dzd's output stage
Nu2n upg ub 0 0 nmos_lvt l=20n nfin=2        $ dzd's output stage
Nu3p uf upg vdd vdd pmos_rvt l=20n nfin=1    $ load: dzd's flag-gate copy
Nu3n uf upg 0 0 nmos_lvt l=20n nfin=1        $ load: dzd's flag-gate copy
Nu4 uf upg 0 0 nmos_lvt l=20n nfin=4         $ load: the flag's set gate
Nd1p db ds vdd vdd pmos_lvt l=20n nfin=1     $ as Nu1p
Nd1n db ds 0 0 nmos_lvt l=20n nfin=1         $ as Nu1n
Nd2p dng db vdd vdd pmos_lvt l=20n nfin=2    $ as Nu2p
Nd2n dng db 0 0 nmos_lvt l=20n nfin=2        $ as Nu2n
Nd3p df dng vdd vdd pmos_lvt l=20n nfin=1    $ as Nu3p
Nd3n df dng 0 0 nmos_lvt l=20n nfin=1        $ as Nu3n
Nd4 df dng 0 0 nmos_lvt l=20n nfin=4         $ as Nu4
Cw_ub ub 0 {cwire}
Cw_upg upg 0 {cwire}
Cw_uf uf 0 {cwire}
Cw_db db 0 {cwire}
Cw_dng dng 0 {cwire}
Cw_df df 0 {cwire}

Xq vdd 0 upg dng ib_cp vctl z cp
Xf vctl 0 vmid 0 z lpf
.ic v(vctl)={vc} v(z)={vc}

.save v(vdd) v(upg) v(dng) v(vctl) v(z)
.options method=trap chgtol=1e-17 rshunt=1e12
.control
set noaskquit
echo "cpsetup $&vc"
foreach wset 35p 50p 120p
  alterparam w = $wset
  reset
  tran 0.5p 21n 0 5p
  let hv = 0.5*v(vdd)[0]
  let k = 0
  while k lt 2
    if k eq 0
      let sg = 1
      let ta = tu - 0.5n
    else
      let sg = -1
      let ta = td - 0.5n
    end
    let tb = ta + 1n
    let tr = -1
    let tf = -1
    if k eq 0
      meas tran tr when v(upg)=$&hv rise=1 from=$&ta to=$&tb
      meas tran tf when v(upg)=$&hv fall=1 from=$&ta to=$&tb
    else
      meas tran tr when v(dng)=$&hv rise=1 from=$&ta to=$&tb
      meas tran tf when v(dng)=$&hv fall=1 from=$&ta to=$&tb
    end
    let t0 = ta + 0.4n
    let t02 = tf + 0.2n
    let t1 = tf + 1n
    let t6 = tf + 6n
    let v0 = -1
    let z0 = -1
    let v02 = -1
    let z02 = -1
    let v1 = -1
    let z1 = -1
    let v6 = -1
    let z6 = -1
    meas tran v0 find v(vctl) at=$&t0
    meas tran z0 find v(z) at=$&t0
    if tf gt 0
      meas tran v02 find v(vctl) at=$&t02
      meas tran z02 find v(z) at=$&t02
      meas tran v1 find v(vctl) at=$&t1
      meas tran z1 find v(z) at=$&t1
      meas tran v6 find v(vctl) at=$&t6
      meas tran z6 find v(z) at=$&t6
    end
    * steps printed as differences, for their digits
    let dv02 = v02 - v0
    let dz02 = z02 - z0
    let dv1 = v1 - v0
    let dz1 = z1 - z0
    let dv6 = v6 - v0
    let dz6 = z6 - z0
    if (tr eq -1) or (tf eq -1) or (v0 eq -1) or (z0 eq -1) or (v02 eq -1) or (z02 eq -1) or (v1 eq -1) or (z1 eq -1) or (v6 eq -1) or (z6 eq -1)
      let dv02 = -1
      let dz02 = -1
      let dv1 = -1
      let dz1 = -1
      let dv6 = -1
      let dz6 = -1
    end
    echo "cpstep $&sg $wset $&t0 $&tr $&tf $&v0 $&z0 $&dv02 $&dz02 $&dv1 $&dz1 $&dv6 $&dz6"
    let k = k + 1
  end
end
echo "cpdone"
.endc
.end
