* detector_gm: the gm cell's output current into vctl against vctl (0..vdd) with pul held high and a
* fixed differential input of +50 mV and -50 mV around the common mode cm; gm at zero input; the control
* window, where the current stays within 10 % of its value at 0.35 V for both signs; supply current.
* cm = 0.31 V: the held common mode of sp, sn at the lock point on the ring's waveform at every corner
* (benches/characterise.py, det_held_cm_v: 0.31-0.33 V).
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/gmcell.sp
.param cm=0.31
Vdd vdd 0 {vdd}
Iref vdd ib 10u                               $ the bias convention: 10 uA into an nfin=2 lvt diode
Nref ib ib 0 0 nmos_lvt l=20n nfin=2
Vcm cm 0 {cm}
Vd dp 0 0.025
Bsp sp 0 v = v(cm) + v(dp)                   $ sp = cm + vid/2
Bsn sn 0 v = v(cm) - v(dp)                   $ sn = cm - vid/2
Vpul pul 0 {vdd}
Vctl vctl 0 0.35
Xg vdd 0 sp sn pul ib vctl gmcell
.control
* current INTO vctl from the cell: it enters the source's + node, so it is +i(vctl)
dc vctl 0 0.7 0.01
let ipos = i(vctl)
let idd = -i(vdd)
alter vd dc = -0.025
dc vctl 0 0.7 0.01
let ineg = i(vctl)
let ipos = dc1.ipos
let vv = v(vctl)
let ip35 = ipos[35]
let in35 = ineg[35]
let okp = abs(ipos - ip35) le 0.1*abs(ip35)
let okn = abs(ineg - in35) le 0.1*abs(in35)
let ok = okp*okn
* grow the window from 0.35 V both ways while both signs stay within 10 %
let k = 35
dowhile k > 0
  if ok[k-1] = 0
    break
  end
  let k = k - 1
end
let vlo = vv[k]
let k = 35
dowhile k < 70
  if ok[k+1] = 0
    break
  end
  let k = k + 1
end
let vhi = vv[k]
let ipos_ua = ip35*1e6
let ineg_ua = in35*1e6
let wwin = vhi - vlo
let idd35 = dc1.idd[35]
let pwr_uw = idd35*v(vdd)[0]*1e6
echo "gm_iout_pos50mv_ua = $&ipos_ua"
echo "gm_iout_neg50mv_ua = $&ineg_ua"
echo "gm_window_lo_v = $&vlo"
echo "gm_window_hi_v = $&vhi"
echo "gm_window_width_v = $&wwin"
echo "gm_power_uw = $&pwr_uw"
wrdata gm_iout.txt ipos ineg
* gm at zero input and the zero-input current, vctl = 0.35 V
alter vctl dc = 0.35
dc vd -0.01 0.01 0.0025
let iz = i(vctl)
let gm_us = (iz[5] - iz[3])/0.01*1e6
let iz_na = iz[4]*1e9
let ifs = 0
echo "gm_us = $&gm_us"
echo "gm_iout_zero_input_na = $&iz_na"
dc vd -0.2 0.2 0.2
let ifull = i(vctl)
let ifs_ua = (ifull[2] - ifull[0])/2*1e6
echo "gm_full_scale_ua = $&ifs_ua"
.endc
.end
