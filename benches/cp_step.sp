* cp_step -- vctl and z after one passed pulse of the frequency loop's pump, for the model's agreement (H11)
* The dead-zone deck's chain as benches/cp_lead.sp (pfd - dzd - cp, narrow window, r and d through their
* two-inverter drivers, the bias block's ib_cp), the pump into the real filter with its hold open, both
* nodes started at vc. One up comparison (r leads d) at tu and one dn comparison (d leads r) at td, each
* lead the side's narrow window (dzu, dzn) plus a set passed pulse w; three runs, w = 5, 20, 120 ps. For
* each it prints the time t0 0.1 ns before the leading edge, the leading and lagging edges at the pfd's
* pins (vdd/2), vctl and z at t0, and their steps from t0 at 0.2, 1 and 6 ns after the lagging edge:
*   cpsetup VC
*   cpstep SIGN WSET T0_S TA_S TB_S V0 Z0 DV02 DZ02 DV1 DZ1 DV6 DZ6      (WSET as 5p)
*   cpdone
* (-1 where a measure failed.) Run from a folder holding header.spice, cells.spice (pfd, dzd, cp, lpf,
* bias), cp_run.spice (.param vc dzu dzn) and .spiceinit: ngspice -b cp_step.sp
.include header.spice
.include cells.spice
.include cp_run.spice
.include tapload.sp

.param w=5p
.param tu=4.5n      $ up comparison; the bias block has settled at its operating point
.param td=14.5n     $ dn comparison, after the up pulse's 6 ns read
.param tedge=20p    $ source ramps, as the dead-zone deck
.param leu={dzu+w}  $ the up side's lead
.param len={dzn+w}  $ the dn side's lead
.param th=4n        $ each input's high time
.param tcmp=8n      $ comparison period, for dz_clr
.csparam tu={tu}
.csparam td={td}
.csparam vc={vc}

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vnar nar 0 {vdd}
Vprst prst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
Xbias vdd 0 vdd ib_gm ib_cp vmid bias

* r and d: one up comparison, then one dn comparison, each input high for 4 ns
Vr rs 0 PWL(0 0 {tu-tedge/2} 0 {tu+tedge/2} {vdd} {tu+th-tedge/2} {vdd} {tu+th+tedge/2} 0
+ {td+len-tedge/2} 0 {td+len+tedge/2} {vdd} {td+len+th-tedge/2} {vdd} {td+len+th+tedge/2} 0)
Vd ds 0 PWL(0 0 {tu+leu-tedge/2} 0 {tu+leu+tedge/2} {vdd} {tu+leu+th-tedge/2} {vdd} {tu+leu+th+tedge/2} 0
+ {td-tedge/2} 0 {td+tedge/2} {vdd} {td+th-tedge/2} {vdd} {td+th+tedge/2} 0)
Vclr cs 0 PULSE(0 {vdd} {tu-th} {tedge} {tedge} {th-tedge} {tcmp})
Xr1 vddr 0 rs rb tapload
Xr2 vddr 0 rb r tapload
Xd1 vddr 0 ds db tapload
Xd2 vddr 0 db d tapload
Xc1 vddr 0 cs csb tapload
Xc2 vddr 0 csb clr tapload

* the chain into the filter
Xp vdd 0 r d prst up dn pfd
Xz vdd 0 up dn nar clr upg dng aup adn dzd
Xq vdd 0 upg dng ib_cp vctl z cp
Xf vctl 0 vmid 0 z lpf
.ic v(vctl)={vc} v(z)={vc}

.save v(vdd) v(r) v(d) v(vctl) v(z)
* gear, as the dead-zone deck
.options method=gear chgtol=1e-17 rshunt=1e12
.control
set noaskquit
echo "cpsetup $&vc"
foreach wset 5p 20p 120p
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
      meas tran tr when v(r)=$&hv rise=1 from=$&ta to=$&tb
      meas tran tf when v(d)=$&hv rise=1 from=$&ta to=$&tb
    else
      meas tran tr when v(d)=$&hv rise=1 from=$&ta to=$&tb
      meas tran tf when v(r)=$&hv rise=1 from=$&ta to=$&tb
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
