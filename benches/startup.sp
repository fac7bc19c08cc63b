* startup: bias, loop filter and ring from power-up with hold on (design review R10).
* The supply ramps from 0 to vdd in 1 ns; bias_en and hold are tied to the supply (en is a power-down bit,
* not the reset; hold is high from power-up, R10); hold ties
* the filter's Rz-Cz junction to vmid, and vctl follows through Rz. The ring runs at band 0 (all band caps on) from vctl.
* Prints when vmid comes within 2 mV of its final value, when vctl comes within 5 mV of vmid (the
* condition for the first band-search decision, R6), and the ring's frequency from 95 ns.
* Run from a folder holding header.spice (benches/header.py) and .spiceinit; make blocks does this.
.include header.spice
.include ../blocks/bias.sp
.include ../blocks/lpf.sp
.include ../blocks/ring.sp
Vdd vdd 0 PWL(0 0 1n {vdd})
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xb vdd 0 vdd ib_gm ib_cp vmid bias
Xf vctl 0 vmid vdd z lpf
Xr vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring
* the tap-loading rule: one nfin=2 inverter on every tap
.include tapload.sp
Xl1 vdd 0 p1 l1 tapload
Xl2 vdd 0 n1 l2 tapload
Xl3 vdd 0 p2 l3 tapload
Xl4 vdd 0 n2 l4 tapload
Xl5 vdd 0 p3 l5 tapload
Xl6 vdd 0 n3 l6 tapload
.options method=trap
.tran 5p 120n 0 5p
.control
set noaskquit
run
meas tran vmid_final find v(vmid) at=119n
meas tran vctl_final find v(vctl) at=119n
let evmid = abs(v(vmid) - vmid_final)
let evctl = abs(v(vctl) - v(vmid))
meas tran t_vmid when evmid=2m cross=last
meas tran t_vctl when evctl=5m cross=last
* the ring's frequency over 20 periods from 95 ns (band 0 runs near 1.4 GHz at ss, 0 C)
meas tran t_a when v(p1)=0.35 rise=1 td=95n
meas tran t_b when v(p1)=0.35 rise=21 td=95n
let f_ring = 20/(t_b - t_a)/1e9
let vmid_settle_ns = t_vmid*1e9
let vctl_settle_ns = t_vctl*1e9
echo "vmid_v = $&vmid_final"
echo "vctl_v = $&vctl_final"
echo "vmid_settle_ns = $&vmid_settle_ns"
echo "vctl_settle_ns = $&vctl_settle_ns"
echo "ring_ghz = $&f_ring"
.endc
.end
