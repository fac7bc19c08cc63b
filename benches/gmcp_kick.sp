* gmcp_kick -- the vctl kick of one pump pulse into the real filter, with the junction pump on z
* One up pulse on upg of 25, 50 and 100 ps (the narrow window passes a lead's excess over <= 25 ps; a 1 %
* error at 5 GHz leads by 80 ps a comparison), through two kit-size inverters for real edges. vctl and z
* start at 0.35 V with hold low. Prints, per width W (ps): the peak rise of vctl (I_v W / Cp while
* W << Rz Cp), its rise 5 ns later (the step left on the filter) and the rise of z.
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/cp.sp
.include ../blocks/lpf.sp
.param w=50p
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Nib ib ib 0 0 nmos_lvt l=20n nfin=2
Vu u0 0 pulse(0 {vdd} 1n 10p 10p {w} 100n)
Np1 u1 u0 vdd vdd pmos_lvt l=20n nfin=2
Nn1 u1 u0 0 0 nmos_lvt l=20n nfin=2
Np2 upg u1 vdd vdd pmos_lvt l=20n nfin=2
Nn2 upg u1 0 0 nmos_lvt l=20n nfin=2
Vhold hold 0 0
Vmid vmid 0 0.35
Xcp vdd 0 upg 0 ib vctl z cp
Xf vctl 0 vmid hold z lpf
.ic v(vctl)=0.35 v(z)=0.35
.options method=trap
.control
set noaskquit
alterparam w = 25p
reset
tran 1p 6.5n 0 1p
meas tran v0 find v(vctl) at=0.95n
meas tran z0 find v(z) at=0.95n
meas tran vpk max v(vctl) from=1n to=1.5n
meas tran v5 find v(vctl) at=6.4n
meas tran z5 find v(z) at=6.4n
let kick = 1e3*(vpk - v0)
let step = 1e3*(v5 - v0)
let zstep = 1e3*(z5 - z0)
echo "kick_vctl_peak_mv_w25 = $&kick"
echo "kick_vctl_step_mv_w25 = $&step"
echo "kick_z_step_mv_w25 = $&zstep"
alterparam w = 50p
reset
tran 1p 6.5n 0 1p
meas tran v0 find v(vctl) at=0.95n
meas tran z0 find v(z) at=0.95n
meas tran vpk max v(vctl) from=1n to=1.5n
meas tran v5 find v(vctl) at=6.4n
meas tran z5 find v(z) at=6.4n
let kick = 1e3*(vpk - v0)
let step = 1e3*(v5 - v0)
let zstep = 1e3*(z5 - z0)
echo "kick_vctl_peak_mv_w50 = $&kick"
echo "kick_vctl_step_mv_w50 = $&step"
echo "kick_z_step_mv_w50 = $&zstep"
alterparam w = 100p
reset
tran 1p 6.5n 0 1p
meas tran v0 find v(vctl) at=0.95n
meas tran z0 find v(z) at=0.95n
meas tran vpk max v(vctl) from=1n to=1.5n
meas tran v5 find v(vctl) at=6.4n
meas tran z5 find v(z) at=6.4n
let kick = 1e3*(vpk - v0)
let step = 1e3*(v5 - v0)
let zstep = 1e3*(z5 - z0)
echo "kick_vctl_peak_mv_w100 = $&kick"
echo "kick_vctl_step_mv_w100 = $&step"
echo "kick_z_step_mv_w100 = $&zstep"
.endc
.end
