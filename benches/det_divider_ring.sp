* det_divider_ring -- fll_divider.sp with the taps driven over the ring's swing (0.37 vdd to 0.985 vdd),
* so the divider's tap inverters see the levels they get from the reworked ring
* Prints, for each N: div_out frequency and the division ratio 2M it gives (first period after the
* first edge; at N = 20 also the next one); the time from rst's fall
* to div_out's first rising edge as (VCO edges counted from the release) + (delay after the last of
* them); the steady delay from a VCO edge (tp falling through vdd/2, which clocks div2) to div_out
* rising through vdd/2; and the divider's supply power at 5 GHz (N = 20).
* Run: python3 benches/header.py CORNER > RUN/header.spice, then in RUN: ngspice -b fll_divider.sp
.include header.spice
.include ../blocks/div2.sp
.include ../blocks/div23.sp
.include ../blocks/divider.sp
.option method=trap
* N = 20 at 5 GHz: n3..n0 = 0100
Vd20 vd20 0 {vdd}
Vp20 tp20 0 PULSE({0.37*vdd} {0.985*vdd} 0 25p 25p 75p 200p)
Vn20 tn20 0 PULSE({0.985*vdd} {0.37*vdd} 0 25p 25p 75p 200p)
X20 vd20 0 tp20 tn20 0 0 vd20 0 rst do20 divider
C20 do20 0 1f
* N = 16 at 4 GHz: n3..n0 = 0000
Vd16 vd16 0 {vdd}
Vp16 tp16 0 PULSE({0.37*vdd} {0.985*vdd} 0 25p 25p 100p 250p)
Vn16 tn16 0 PULSE({0.985*vdd} {0.37*vdd} 0 25p 25p 100p 250p)
X16 vd16 0 tp16 tn16 0 0 0 0 rst do16 divider
C16 do16 0 1f
* rst falls at 1.0 ns, as tp starts to rise: released at the start of a low phase of div2's clock
Vrst rst 0 PWL(0 {vdd} 0.99n {vdd} 1.01n 0)
.control
set noaskquit
tran 1p 23.2n 0 1p uic
let trel = 1.0e-9
* --- N = 20, T_vco = 200 ps, first VCO edge after release at 1.1125 ns
meas tran a20 when v(do20)=0.35 rise=1 from=1n
meas tran b20 when v(do20)=0.35 rise=2 from=1n
meas tran c20 when v(do20)=0.35 rise=3 from=1n
meas tran e20 when v(tp20)=0.35 fall=1 from=1n
meas tran p20 avg i(Vd20) from=b20 to=c20
let per20 = b20 - a20
let k20 = floor((a20 - e20)/200p)
let d20 = a20 - e20 - k20*200p
let s20 = (c20 - e20) - floor((c20 - e20)/200p)*200p
let div_n20_freq_mhz = 1e-6/per20
echo "div_n20_freq_mhz = $&div_n20_freq_mhz"
let div_n20_ratio = per20/200p
echo "div_n20_ratio = $&div_n20_ratio"
let div_n20_ratio_next = (c20 - b20)/200p
echo "div_n20_ratio_next = $&div_n20_ratio_next"
let div_n20_first_edge_vco_periods = k20+1
echo "div_n20_first_edge_vco_periods = $&div_n20_first_edge_vco_periods"
let div_n20_first_edge_delay_ps = 1e12*d20
echo "div_n20_first_edge_delay_ps = $&div_n20_first_edge_delay_ps"
let div_n20_first_edge_ns = 1e9*(a20-trel)
echo "div_n20_first_edge_ns = $&div_n20_first_edge_ns"
let div_n20_delay_ps = 1e12*s20
echo "div_n20_delay_ps = $&div_n20_delay_ps"
let div_power_5ghz_mw = -1e3*p20*vd20[0]
echo "div_power_5ghz_mw = $&div_power_5ghz_mw"
* --- N = 16, T_vco = 250 ps
meas tran a16 when v(do16)=0.35 rise=1 from=1n
meas tran b16 when v(do16)=0.35 rise=2 from=1n
meas tran e16 when v(tp16)=0.35 fall=1 from=1n
let per16 = b16 - a16
let k16 = floor((a16 - e16)/250p)
let d16 = a16 - e16 - k16*250p
let s16 = (b16 - e16) - floor((b16 - e16)/250p)*250p
let div_n16_freq_mhz = 1e-6/per16
echo "div_n16_freq_mhz = $&div_n16_freq_mhz"
let div_n16_ratio = per16/250p
echo "div_n16_ratio = $&div_n16_ratio"
let div_n16_first_edge_vco_periods = k16+1
echo "div_n16_first_edge_vco_periods = $&div_n16_first_edge_vco_periods"
let div_n16_first_edge_delay_ps = 1e12*d16
echo "div_n16_first_edge_delay_ps = $&div_n16_first_edge_delay_ps"
let div_n16_first_edge_ns = 1e9*(a16-trel)
echo "div_n16_first_edge_ns = $&div_n16_first_edge_ns"
let div_n16_delay_ps = 1e12*s16
echo "div_n16_delay_ps = $&div_n16_delay_ps"
* reset holds div_out low: highest div_out before the release
meas tran h20 max v(do20) from=0.2n to=1n
meas tran h16 max v(do16) from=0.2n to=1n
let div_reset_high_mv = 1e3*max(h20,h16)
echo "div_reset_high_mv = $&div_reset_high_mv"
.endc
.end
