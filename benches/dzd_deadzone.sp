* dzd_deadzone -- one chain of the frequency loop's dead-zone path at the comparison rate (review H9, H14)
* pfd - dzd - cp fed as in the loop: r (the reference divided by 2) and d (div_out), 125 MHz square waves,
* each through its own two-inverter driver (tapload.sp) on the drivers' supply; the pump takes ib_cp from
* the bias block and drives a source at the control window's middle. With lsg = 1 r leads d, with lsg = -1
* d leads r; d (dzd_d.spice's PWL) rises lsg times l0 + (k - 1) dl after r's k-th rise, so the lead grows
* by dl each comparison from l0, and falls with r (the falls do nothing in the pfd). narrow
* is held at nar (1 high: the narrow window). dz_clr rises 4 ns after each comparison and falls at the
* next, as the logic drives it; the flags are read 1.9 ns after r rises (the logic samples them at the
* falling reference edge 2 ns after the one that made r rise) and must be low 0.1 ns before it.
* Each comparison prints one line, read by benches/dzd_deadzone.py:
*   dzcmp K LEAD_PS UPG_PEAK DNG_PEAK AUP ADN AUP_BEFORE ADN_BEFORE
* (the lead at the pfd's pins through vdd/2, positive when r leads; peaks over the comparison; flags in V;
* -1 where a measure failed).
* With opmode = 1 the deck solves its operating point alone, as a transient starts (a 1 ps transient), and
* writes it to dzd_op.raw, which benches/dzd_deadzone.py turns into the ladders' .nodeset
* (dzd_nodeset.spice): from it the ladders' own operating points take a few Newton iterations instead of
* about 1,460 of gmin stepping.
* Run from a folder holding header.spice, cells.spice (pfd, dzd, cp, bias), dzd_run.spice (the run's
* .param lsg nar l0 dl ncmp opmode and the step-mark source Vmark), dzd_d.spice (the source Vd),
* dzd_nodeset.spice and .spiceinit. The files keep the sources in the order of the deck before d became a
* PWL: with Vd among the run's first lines the operating point's gmin stepping failed at ff.
.include header.spice
.include cells.spice
.include dzd_run.spice
.include tapload.sp

.param tcmp=8n     $ comparison period: f_ref/2
.param t0=4.5n     $ first r edge at the source; the flags are cleared 4 ns before it
.param tedge=20p   $ source ramps, before the drivers
.param tmax=200p   $ largest time step: the sources' corners and the edges set the small ones (20p gave the same lines)
.csparam ncmp={ncmp}
.csparam tstop={t0+(ncmp-1)*tcmp+2.5n}   $ about 0.6 ns past the last comparison's flag read
.csparam tmax={tmax}
.csparam lsg={lsg}
.csparam nar={nar}
.csparam l0={l0}
.csparam dl={dl}
.csparam opmode={opmode}

Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vctl vc 0 {0.44*vdd}   $ the pump's outputs at vmid's level, the control window's middle
Vnar nar 0 {nar*vdd}
Vprst prst 0 PWL(0 {vdd} 0.3n {vdd} 0.32n 0)
* Step marks: Vmark (dzd_run.spice) has a corner every 20 ps while a wide window's RC node may cross the
* squaring inverter's threshold. On that slow ramp trap grows the step to 45-90 ps, one step then carries
* the inverter through its whole swing, Newton fails, and every retry fails too (ngspice's OSDI load starts
* from the last iterate, not from a prediction), so the run stops with "timestep too small".
Rmark mark 0 1k
Xbias vdd 0 vdd ib_gm ib_cp vmid bias

* sources and drivers: r, d, clr
Vr rs 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tcmp/2-tedge} {tcmp})
.include dzd_d.spice
Vclr cs 0 PULSE(0 {vdd} {t0-tcmp/2} {tedge} {tedge} {tcmp/2-tedge} {tcmp})
Xr1 vddr 0 rs rb tapload
Xr2 vddr 0 rb r tapload
Xd1 vddr 0 ds db tapload
Xd2 vddr 0 db d tapload
Xc1 vddr 0 cs csb tapload
Xc2 vddr 0 csb clr tapload

* the chain
Xp vdd 0 r d prst up dn pfd
Xz vdd 0 up dn nar clr upg dng aup adn dzd
Xq vdd 0 upg dng ib_cp vc vc cp
.include dzd_nodeset.spice

.save v(vdd) v(ib_cp) v(r) v(d) v(upg) v(dng) v(aup) v(adn)
.options method=trap chgtol=1e-17 rshunt=1e12
.control
set noaskquit
if opmode > 0
  save all
  tran 0.5p 1p
  write dzd_op.raw
  echo "dzop"
  quit
end
tran 0.5p $&tstop 0 $&tmax
rusage tranpoints
let hv = 0.5*v(vdd)[0]
meas tran ibcp find v(ib_cp) at=1n
echo "dzsetup lsg $&lsg nar $&nar l0 $&l0 dl $&dl ncmp $&ncmp hv $&hv ib_cp_v $&ibcp"
let k = 1
while k le ncmp
  let tr = -1
  let td = -1
  let pu = -1
  let pd = -1
  let fu = -1
  let fd = -1
  let fu0 = -1
  let fd0 = -1
  meas tran tr when v(r)=$&hv rise=$&k
  meas tran td when v(d)=$&hv rise=$&k
  let lead = 1e12*(td - tr)
  let ta = tr - 0.6n
  let tb = tr + 1.5n
  let ts = tr + 1.9n
  let tz = tr - 0.1n
  meas tran pu max v(upg) from=$&ta to=$&tb
  meas tran pd max v(dng) from=$&ta to=$&tb
  meas tran fu find v(aup) at=$&ts
  meas tran fd find v(adn) at=$&ts
  meas tran fu0 find v(aup) at=$&tz
  meas tran fd0 find v(adn) at=$&tz
  echo "dzcmp $&k $&lead $&pu $&pd $&fu $&fd $&fu0 $&fd0"
  let k = k + 1
end
echo "dzdone"
.endc
.end
