* det_noise: the detector's noise sources at the loop's operating point. The gm cell on the corner's bias
* block with its pulse on, its inputs at the held common mode cm and its output held at vctl: its
* transconductance (AC, 1 kHz) and the noise current into vctl (.noise, 1 kHz to 1 GHz; the model fits
* white and 1/f parts). The sampler holding (ref high) on the same inputs: the capacitance at sp, the kT/C
* of one held side. Default solver: KLU breaks .noise.
* Run from a folder holding header.spice, cells.spice and ring_op.spice (benches/ringnoise.py).
.include header.spice
.include cells.spice
.include ring_op.spice
Vdd vdd 0 {vdd}
Xb vdd 0 vdd ib_gm ib_cp vmid bias
Vref ref 0 {vdd}
Vp p 0 {vdd/2}
Vn n 0 {vdd/2}
Xs vdd 0 ref p n sp sn sampler
Vsp sp 0 {cm} ac 1
Vsn sn 0 {cm}
Vpul pul 0 {vdd}
Xg vdd 0 sp sn pul ib_gm vo gmcell
Vo vo 0 {vctl}
* the output current as a voltage, 1 V/A
Ho oo 0 Vo 1
.options rshunt=1e12
.control
ac lin 1 1k 1k
let gm = abs(real(i(vo)))
print gm
ac lin 1 1g 1g
let ch = abs(imag(i(vsp)))/(2*pi*1e9)
print ch
noise v(oo) vsp dec 3 1k 1g
setplot previous
wrdata det_noise.txt onoise_spectrum
.endc
.end
