* fll_cp -- charge pump currents against vctl
* Prints up (source) and dn (sink) current at vctl = 0.20, 0.35, 0.50 V, each one's worst
* deviation from its mid-window value over 0.20-0.50 V, the up/dn mismatch at each point, and
* the off leakage (net current into vctl, both switches off) over the window.
* ib: an nmos_lvt nfin=2 diode fed 10 uA by an ideal source (stands in for the bias block).
* Run: python3 benches/header.py CORNER > RUN/header.spice, then in RUN: ngspice -b fll_cp.sp
.include header.spice
.include ../blocks/cp.sp
Vdd vdd 0 {vdd}
Iib vdd ib 10u
Nib ib ib 0 0 nmos_lvt l=20n nfin=2
* three pumps on one bias line: up on, dn on, both off; all three vctl follow the swept source
Vc1 vc1 0 0.35
E2 vc2 0 vc1 0 1
E3 vc3 0 vc1 0 1
X1 vdd 0 vdd 0 ib vc1 cp
X2 vdd 0 0 vdd ib vc2 cp
X3 vdd 0 0 0 ib vc3 cp
.control
set noaskquit
dc Vc1 0.2 0.5 0.01
let iup = i(Vc1)
let idn = -i(E2)
let ilk = i(E3)
meas dc up020 find iup at=0.20
meas dc up035 find iup at=0.35
meas dc up050 find iup at=0.50
meas dc dn020 find idn at=0.20
meas dc dn035 find idn at=0.35
meas dc dn050 find idn at=0.50
meas dc upmax max iup
meas dc upmin min iup
meas dc dnmax max idn
meas dc dnmin min idn
meas dc lkmax max ilk
meas dc lkmin min ilk
let cp_up_020_ua = 1e6*up020
let cp_up_035_ua = 1e6*up035
let cp_up_050_ua = 1e6*up050
let cp_dn_020_ua = 1e6*dn020
let cp_dn_035_ua = 1e6*dn035
let cp_dn_050_ua = 1e6*dn050
let cp_up_window_pct = 100*max(upmax-up035, up035-upmin)/up035
let cp_dn_window_pct = 100*max(dnmax-dn035, dn035-dnmin)/dn035
let mm = abs(iup-idn)/(0.5*(iup+idn))
meas dc mmmax max mm
let cp_updn_mismatch_pct = 100*mmmax
let cp_off_leak_max_na = 1e9*max(abs(lkmax),abs(lkmin))
echo "cp_up_020_ua = $&cp_up_020_ua"
echo "cp_up_035_ua = $&cp_up_035_ua"
echo "cp_up_050_ua = $&cp_up_050_ua"
echo "cp_dn_020_ua = $&cp_dn_020_ua"
echo "cp_dn_035_ua = $&cp_dn_035_ua"
echo "cp_dn_050_ua = $&cp_dn_050_ua"
echo "cp_up_window_pct = $&cp_up_window_pct"
echo "cp_dn_window_pct = $&cp_dn_window_pct"
echo "cp_updn_mismatch_pct = $&cp_updn_mismatch_pct"
echo "cp_off_leak_max_na = $&cp_off_leak_max_na"
.endc
.end
