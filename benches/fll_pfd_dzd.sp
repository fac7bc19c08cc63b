* fll_pfd_dzd -- pfd into dzd at 125 MHz: what the pump sees for a given phase lead
* r is a 125 MHz square wave (the reference divided by 2); d is div_out-like (high 400 ps).
* Comparison 1 (r rises at 1 ns): r leads d by 300 ps.   Comparison 2 (9 ns): r leads by 100 ps.
* Comparison 3 (17 ns): d leads r by 300 ps.
* Pair W has the wide window, pair N the narrow one. Prints 1 when upg (or dng) reaches vdd/2 in a
* comparison and 0 when it stays below, the width of upg for the 300 ps lead, and the pfd's reset
* overlap (up's width less the 100 ps lead).
* Run: python3 benches/header.py CORNER > RUN/header.spice, then in RUN: ngspice -b fll_pfd_dzd.sp
.include header.spice
.include ../blocks/pfd.sp
.include ../blocks/dzd.sp
.option method=trap
Vdd vdd 0 {vdd}
Vr r 0 PULSE(0 {vdd} 1n 20p 20p 3.98n 8n)
Vd d 0 PWL(0 0 1.3n 0 1.32n {vdd} 1.72n {vdd} 1.74n 0 9.1n 0 9.12n {vdd} 9.52n {vdd} 9.54n 0 16.7n 0 16.72n {vdd} 17.12n {vdd} 17.14n 0)
Vrst rst 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0)
Vclr clr 0 0
XpW vdd 0 r d rst upW dnW pfd
XdW vdd 0 upW dnW 0 clr upgW dngW aupW adnW dzd
XpN vdd 0 r d rst upN dnN pfd
XdN vdd 0 upN dnN vdd clr upgN dngN aupN adnN dzd
* the pump's switches as loads
CgW upgW 0 0.5f
CdW dngW 0 0.5f
CgN upgN 0 0.5f
CdN dngN 0 0.5f
.control
set noaskquit
tran 1p 18.5n 0 1p
let h = 0.5*v(vdd)[0]
meas tran u1 max v(upgW) from=0.9n to=3n
meas tran u2 max v(upgW) from=8.9n to=11n
meas tran d3 max v(dngW) from=16.5n to=18.5n
meas tran u3 max v(upgW) from=16.5n to=18.5n
meas tran n2 max v(upgN) from=8.9n to=11n
meas tran x1 max v(dngW) from=0.9n to=11n
meas tran w1 trig v(upgW) val=0.35 rise=1 targ v(upgW) val=0.35 fall=1
meas tran wr trig v(upW) val=0.35 rise=2 targ v(upW) val=0.35 fall=2
meas tran hold max v(upW) from=2.5n to=8.9n
let pfd_dzd_wide_upg_300ps_lead = u1 gt h
let pfd_dzd_wide_upg_100ps_lead = u2 gt h
let pfd_dzd_wide_dng_300ps_lag = d3 gt h
let pfd_dzd_wide_upg_300ps_lag = u3 gt h
let pfd_dzd_wide_dng_on_leads = x1 gt h
let pfd_dzd_narrow_upg_100ps_lead = n2 gt h
let pfd_dzd_upg_width_300ps_ps = 1e12*w1
let pfd_reset_overlap_ps = 1e12*wr - 100
let pfd_up_idle_max_mv = 1e3*hold
echo "pfd_dzd_wide_upg_300ps_lead = $&pfd_dzd_wide_upg_300ps_lead"
echo "pfd_dzd_wide_upg_100ps_lead = $&pfd_dzd_wide_upg_100ps_lead"
echo "pfd_dzd_wide_dng_300ps_lag = $&pfd_dzd_wide_dng_300ps_lag"
echo "pfd_dzd_wide_upg_300ps_lag = $&pfd_dzd_wide_upg_300ps_lag"
echo "pfd_dzd_wide_dng_on_leads = $&pfd_dzd_wide_dng_on_leads"
echo "pfd_dzd_narrow_upg_100ps_lead = $&pfd_dzd_narrow_upg_100ps_lead"
echo "pfd_dzd_upg_width_300ps_ps = $&pfd_dzd_upg_width_300ps_ps"
echo "pfd_reset_overlap_ps = $&pfd_reset_overlap_ps"
echo "pfd_up_idle_max_mv = $&pfd_up_idle_max_mv"
.endc
.end
