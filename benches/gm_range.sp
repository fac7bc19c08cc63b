* gm_range: the gm cell's large-signal transfer, output current into vctl against the held differential
* input vid = sp - sn from -0.3 to +0.3 V at the held common mode, pulse on (review H17). Prints the
* transconductance at zero input, the current at +-0.1, +-0.2, +-0.3 V and each side's linear range
* I(+-0.3 V) / gm0, the input at which a linear cell of the same gm would reach that current.
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/gmcell.sp
.param cm=0.31
Vdd vdd 0 {vdd}
Iref vdd ib 10u                               $ the bias convention: 10 uA into an nfin=2 lvt diode
Nref ib ib 0 0 nmos_lvt l=20n nfin=2
Vcm cm 0 {cm}
Vd dp 0 0
Bsp sp 0 v = v(cm) + v(dp)/2                  $ sp = cm + vid/2
Bsn sn 0 v = v(cm) - v(dp)/2                  $ sn = cm - vid/2
Vpul pul 0 {vdd}
Vctl vctl 0 0.30
Xg vdd 0 sp sn pul ib vctl gmcell
.control
* current INTO vctl from the cell: it enters the source's + node, so it is +i(vctl)
dc vd -0.3 0.3 0.005
let io = i(vctl)
let idd = -i(vdd)
let vid = v(dp)
* index 60 is vid = 0; 1 step = 5 mV
let gm0 = (io[61] - io[59]) / 0.01
print gm0 io[40] io[80] io[20] io[100] io[0] io[120]
let lin_pos = io[120] / gm0
let lin_neg = io[0] / gm0
let ipos_ua = io[120] * 1e6
let ineg_ua = io[0] * 1e6
let gm0_us = gm0 * 1e6
let idd_ua = idd[60] * 1e6
echo "gm0_us = $&gm0_us"
echo "i_p03_ua = $&ipos_ua"
echo "i_m03_ua = $&ineg_ua"
echo "lin_pos_v = $&lin_pos"
echo "lin_neg_v = $&lin_neg"
echo "idd_ua = $&idd_ua"
.endc
.end
