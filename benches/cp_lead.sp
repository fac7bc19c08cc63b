* cp_lead -- the pump's charge against the lead beyond the narrow window, through pfd - dzd - cp (review H11)
* The dead-zone deck's chain (r and d through their two-inverter drivers, dz_clr as the logic drives it,
* narrow window, ib_cp from the bias block), with the pump's outputs into the real filter with its hold
* open through 0 V sensors, both filter nodes started at vc. One comparison every 8 ns, ncmp in all, all
* with r leading d (the up side) or all with d leading r (the dn side), each lead set by cp_run.spice's PWL
* sources; both inputs fall together as dz_clr rises, 4 ns after the leading edge. The model's passed pulse is this lead
* less the side's narrow window, so the charge per comparison here is the charge the model's table must
* give at that width.
* Lines read by benches/cp_lead.py:
*   clsetup VC HV NCMP
*   clidle IV_A IZ_A                       (inputs low, mean over the quiet stretch)
*   clq K OK LEAD_PS QV_C QZ_C             (OK 0 where a measure failed; the lead at the pfd's pins,
*                                           positive when r leads; charge into vctl and z over the
*                                           comparison, from dz_clr's rise before its leading edge to
*                                           the next, less idle x tcmp)
*   cldone
* With opmode = 1 the deck solves its operating point alone (with the .ic) and writes it to cp_op.raw, which
* benches/cp_lead.py turns into both sides' .nodeset (cp_nodeset.spice): from it their own operating points
* take a few Newton iterations instead of about 1,650 of gmin stepping.
* Run from a folder holding header.spice, cells.spice (pfd, dzd, cp, lpf, bias), cp_run.spice (.param vc
* ncmp tmax opmode, sources Vr, Vd, Vmark), cp_nodeset.spice and .spiceinit.
.include header.spice
.include cells.spice
.include cp_run.spice
.include tapload.sp

.param tcmp=8n      $ comparison period: f_ref/2
.param t0=12n       $ first comparison's leading edge at the source
.param tq0=3n       $ idle window, before dz_clr's first edge at t0 - tcmp/2
.param tq1=7.5n
.param tedge=20p    $ source ramps, as in the dead-zone deck
.csparam tstop={t0+(ncmp-0.5)*tcmp+tedge}   $ the last window ends at dz_clr's rise
.csparam tmax={tmax}
.csparam t0={t0}
.csparam tcmp={tcmp}
.csparam tq0={tq0}
.csparam tq1={tq1}
.csparam vc={vc}
.csparam ncmp={ncmp}
.csparam opmode={opmode}

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vnar nar 0 {vdd}
Vprst prst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
Rmark mark 0 1k
Xbias vdd 0 vdd ib_gm ib_cp vmid bias

* drivers: r, d, clr
Vclr cs 0 PULSE(0 {vdd} {t0-tcmp/2} {tedge} {tedge} {tcmp/2-tedge} {tcmp})
Xr1 vddr 0 rs rb tapload
Xr2 vddr 0 rb r tapload
Xd1 vddr 0 ds db tapload
Xd2 vddr 0 db d tapload
Xc1 vddr 0 cs csb tapload
Xc2 vddr 0 csb clr tapload

* the chain, the pump into the filter through the 0 V current sensors
Xp vdd 0 r d prst up dn pfd
Xz vdd 0 up dn nar clr upg dng aup adn dzd
Xq vdd 0 upg dng ib_cp qv qz cp
Vsv qv vctl 0
Vsz qz z 0
Xf vctl 0 vmid 0 z lpf
.ic v(vctl)={vc} v(z)={vc}
.include cp_nodeset.spice

.save v(vdd) v(r) v(d) v(upg) v(dng) v(vctl) v(z) i(Vsv) i(Vsz)
.options method=trap chgtol=1e-17 rshunt=1e12
.control
set noaskquit
if opmode > 0
  save all
  tran 0.5p 1p
  write cp_op.raw
  echo "clop"
  quit
end
tran 0.5p $&tstop 0 $&tmax
rusage tranpoints
let hv = 0.5*v(vdd)[0]
echo "clsetup $&vc $&hv $&ncmp"
* charges from the running integrals (trapezoidal, as the method): meas's integ read a comparison's charge
* up to 0.4 fC off where the pump's output current rings from step to step (trap on the pump's stiff
* nodes at steps of 100 ps and more), while the running integral, read at the step marks, matches 20 ps runs
let cqv = integ(i(Vsv))
let cqz = integ(i(Vsz))
let qv0 = -1
let qv1 = -1
let qz0 = -1
let qz1 = -1
meas tran qv0 find cqv at=$&tq0
meas tran qv1 find cqv at=$&tq1
meas tran qz0 find cqz at=$&tq0
meas tran qz1 find cqz at=$&tq1
let okidle = 1
if (qv0 eq -1) or (qv1 eq -1) or (qz0 eq -1) or (qz1 eq -1)
  let okidle = 0
end
let iv0 = (qv1 - qv0)/(tq1 - tq0)
let iz0 = (qz1 - qz0)/(tq1 - tq0)
if okidle eq 0
  let iv0 = -1
  let iz0 = -1
end
echo "clidle $&iv0 $&iz0"
let k = 1
while k le ncmp
  let ta = t0 + (k - 1)*tcmp - tcmp/2
  let tb = ta + tcmp
  let tr = -1
  let td = -1
  let qva = -1
  let qvb = -1
  let qza = -1
  let qzb = -1
  meas tran tr when v(r)=$&hv rise=1 from=$&ta to=$&tb
  meas tran td when v(d)=$&hv rise=1 from=$&ta to=$&tb
  meas tran qva find cqv at=$&ta
  meas tran qvb find cqv at=$&tb
  meas tran qza find cqz at=$&ta
  meas tran qzb find cqz at=$&tb
  let qv = qvb - qva
  let qz = qzb - qza
  let lead = 1e12*(td - tr)
  let dqv = qv - iv0*tcmp
  let dqz = qz - iz0*tcmp
  let ok = 1
  if (tr eq -1) or (td eq -1) or (qva eq -1) or (qvb eq -1) or (qza eq -1) or (qzb eq -1) or (okidle eq 0)
    let ok = 0
  end
  echo "clq $&k $&ok $&lead $&dqv $&dqz"
  let k = k + 1
end
echo "cldone"
.endc
.end
