* fll_div2 -- div2 alone: divides by 2 from 1 to 5.5 GHz and above, holds its state at 250 MHz
* Prints the output period over twice the input period for each clock (1.0 when it divides by 2):
* 1, 5.5, 7 and 9 GHz and 250 MHz,
* and, for the reference use at 250 MHz, the droop of q's dynamic levels over the long half periods
* (lowest high level and highest low level of q and qb after the first edge).
* Run: python3 benches/header.py CORNER > RUN/header.spice, then in RUN: ngspice -b fll_div2.sp
.include header.spice
.include ../blocks/div2.sp
.option method=trap
Vdd vdd 0 {vdd}
* clocks with edges of 20 % of a 5 GHz period, as from the tap inverter; rst falls at 0.5 ns
Vc1 c1 0 PULSE(0 {vdd} 0.55n 20p 20p 0.480n 1.0n)
Vc2 c2 0 PULSE(0 {vdd} 0.55n 20p 20p 70.9p 0.1818n)
Vc3 c3 0 PULSE(0 {vdd} 0.55n 20p 20p 51.4p 0.1429n)
Vc4 c4 0 PULSE(0 {vdd} 0.55n 20p 20p 35.6p 0.1111n)
Vc5 c5 0 PULSE(0 {vdd} 0.55n 50p 50p 1.95n 4.0n)
Vrst rst 0 PWL(0 {vdd} 0.49n {vdd} 0.51n 0)
X1 vdd 0 c1 rst q1 q1b div2
X2 vdd 0 c2 rst q2 q2b div2
X3 vdd 0 c3 rst q3 q3b div2
X4 vdd 0 c4 rst q4 q4b div2
X5 vdd 0 c5 rst q5 q5b div2
* each q drives a first 2/3 cell's clock input, about 1 fF
C1 q1 0 1f
C2 q2 0 1f
C3 q3 0 1f
C4 q4 0 1f
C5 q5 0 1f
.control
set noaskquit
tran 1p 17n 0 1p uic
meas tran a1 when v(q1)=0.35 rise=2
meas tran b1 when v(q1)=0.35 rise=4
meas tran a2 when v(q2)=0.35 rise=2
meas tran b2 when v(q2)=0.35 rise=6
meas tran a3 when v(q3)=0.35 rise=2
meas tran b3 when v(q3)=0.35 rise=6
meas tran a4 when v(q4)=0.35 rise=2
meas tran b4 when v(q4)=0.35 rise=6
meas tran a5 when v(q5)=0.35 rise=1
meas tran b5 when v(q5)=0.35 rise=2
let div2_1ghz_ratio = (b1-a1)/(2*2*1.0n)
let div2_5p5ghz_ratio = (b2-a2)/(4*2*0.1818n)
let div2_7ghz_ratio = (b3-a3)/(4*2*0.1429n)
let div2_9ghz_ratio = (b4-a4)/(4*2*0.1111n)
let div2_250mhz_ratio = (b5-a5)/(2*4.0n)
echo "div2_1ghz_ratio = $&div2_1ghz_ratio"
echo "div2_5p5ghz_ratio = $&div2_5p5ghz_ratio"
echo "div2_7ghz_ratio = $&div2_7ghz_ratio"
echo "div2_9ghz_ratio = $&div2_9ghz_ratio"
echo "div2_250mhz_ratio = $&div2_250mhz_ratio"
* 250 MHz: q high from a5 for 4 ns (held dynamically while c5 is low), then low
let h1 = a5+0.2n
let h2 = a5+3.9n
let l1 = a5+4.2n
let l2 = a5+7.9n
meas tran qhmin min v(q5) from=h1 to=h2
meas tran qlmax max v(q5) from=l1 to=l2
let div2_250mhz_q_high_min_mv = 1e3*qhmin
let div2_250mhz_q_low_max_mv = 1e3*qlmax
echo "div2_250mhz_q_high_min_mv = $&div2_250mhz_q_high_min_mv"
echo "div2_250mhz_q_low_max_mv = $&div2_250mhz_q_low_max_mv"
.endc
.end
