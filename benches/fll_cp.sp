* fll_cp -- charge pump currents against vctl, into vctl (I_v) and into the filter's junction z (I_z)
* Prints up (source) and dn (sink) current of each output at vctl = 0.20, 0.35, 0.50 V, each one's worst
* deviation from its mid-window value over 0.20-0.50 V, the worst up/dn mismatch of each output there,
* the off leakage into vctl, and I_v Rz (the FLL's proportional step, times K_v the decay rate x 4N).
* Writes cp_iv.txt: vctl, I_v up, I_v dn, I_z up, I_z dn over 0..vdd (A; the model's pump table).
* z follows vctl (the two sit together in steady state).
* ib: an nmos_lvt nfin=2 diode fed 10 uA by an ideal source (stands in for the bias block).
* Run: python3 benches/header.py CORNER > RUN/header.spice, then in RUN: ngspice -b fll_cp.sp
.include header.spice
.include ../blocks/cp.sp
Vdd vdd 0 {vdd}
Vrs rsc 0 {rscale}                            $ the corner's rscale, read by the control block
Iib vdd ib 10u
Nib ib ib 0 0 nmos_lvt l=20n nfin=2
* three pumps on one bias line: up on, dn on, both off; every output follows the swept source
Vc1 vc1 0 0.35
E2 vc2 0 vc1 0 1
E3 vc3 0 vc1 0 1
Ez1 z1 0 vc1 0 1
Ez2 z2 0 vc1 0 1
Ez3 z3 0 vc1 0 1
X1 vdd 0 vdd 0 ib vc1 z1 cp
X2 vdd 0 0 vdd ib vc2 z2 cp
X3 vdd 0 0 0 ib vc3 z3 cp
.control
set noaskquit
op
let vddv = v(vdd)
dc Vc1 0 $&vddv 0.005
let iup = i(Vc1)
let idn = -i(E2)
let izup = i(Ez1)
let izdn = -i(Ez2)
let ilk = i(E3)
wrdata cp_iv.txt iup idn izup izdn
dc Vc1 0.2 0.5 0.01
let iup = i(Vc1)
let idn = -i(E2)
let izup = i(Ez1)
let izdn = -i(Ez2)
let ilk = i(E3)
meas dc up020 find iup at=0.20
meas dc up035 find iup at=0.35
meas dc up050 find iup at=0.50
meas dc dn020 find idn at=0.20
meas dc dn035 find idn at=0.35
meas dc dn050 find idn at=0.50
meas dc zup020 find izup at=0.20
meas dc zup035 find izup at=0.35
meas dc zup050 find izup at=0.50
meas dc zdn020 find izdn at=0.20
meas dc zdn035 find izdn at=0.35
meas dc zdn050 find izdn at=0.50
meas dc upmax max iup
meas dc upmin min iup
meas dc dnmax max idn
meas dc dnmin min idn
meas dc zupmax max izup
meas dc zupmin min izup
meas dc zdnmax max izdn
meas dc zdnmin min izdn
meas dc lkmax max ilk
meas dc lkmin min ilk
let cp_up_020_ua = 1e6*up020
let cp_up_035_ua = 1e6*up035
let cp_up_050_ua = 1e6*up050
let cp_dn_020_ua = 1e6*dn020
let cp_dn_035_ua = 1e6*dn035
let cp_dn_050_ua = 1e6*dn050
let cp_zup_020_ua = 1e6*zup020
let cp_zup_035_ua = 1e6*zup035
let cp_zup_050_ua = 1e6*zup050
let cp_zdn_020_ua = 1e6*zdn020
let cp_zdn_035_ua = 1e6*zdn035
let cp_zdn_050_ua = 1e6*zdn050
let cp_up_window_pct = 100*max(upmax-up035, up035-upmin)/up035
let cp_dn_window_pct = 100*max(dnmax-dn035, dn035-dnmin)/dn035
let cp_zup_window_pct = 100*max(zupmax-zup035, zup035-zupmin)/zup035
let cp_zdn_window_pct = 100*max(zdnmax-zdn035, zdn035-zdnmin)/zdn035
let mm = abs(iup-idn)/(0.5*(iup+idn))
meas dc mmmax max mm
let mmz = abs(izup-izdn)/(0.5*(izup+izdn))
meas dc mmzmax max mmz
let cp_updn_mismatch_pct = 100*mmmax
let cp_z_updn_mismatch_pct = 100*mmzmax
let cp_off_leak_max_na = 1e9*max(abs(lkmax),abs(lkmin))
let cp_ivrz_v = 0.5*(up035 + dn035)*12.5e3*v(rsc)[0]
let cp_iz_over_iv = (zup035 + zdn035)/(up035 + dn035)
echo "cp_up_020_ua = $&cp_up_020_ua"
echo "cp_up_035_ua = $&cp_up_035_ua"
echo "cp_up_050_ua = $&cp_up_050_ua"
echo "cp_dn_020_ua = $&cp_dn_020_ua"
echo "cp_dn_035_ua = $&cp_dn_035_ua"
echo "cp_dn_050_ua = $&cp_dn_050_ua"
echo "cp_zup_020_ua = $&cp_zup_020_ua"
echo "cp_zup_035_ua = $&cp_zup_035_ua"
echo "cp_zup_050_ua = $&cp_zup_050_ua"
echo "cp_zdn_020_ua = $&cp_zdn_020_ua"
echo "cp_zdn_035_ua = $&cp_zdn_035_ua"
echo "cp_zdn_050_ua = $&cp_zdn_050_ua"
echo "cp_up_window_pct = $&cp_up_window_pct"
echo "cp_dn_window_pct = $&cp_dn_window_pct"
echo "cp_zup_window_pct = $&cp_zup_window_pct"
echo "cp_zdn_window_pct = $&cp_zdn_window_pct"
echo "cp_updn_mismatch_pct = $&cp_updn_mismatch_pct"
echo "cp_z_updn_mismatch_pct = $&cp_z_updn_mismatch_pct"
echo "cp_off_leak_max_na = $&cp_off_leak_max_na"
echo "cp_ivrz_v = $&cp_ivrz_v"
echo "cp_iz_over_iv = $&cp_iz_over_iv"
.endc
.end
