* ring_noise: the noise current of the ring's devices into each tap and the tail node vt at one bias point
* of the cycle (ring_bias.spice: the node voltages of ring_isf.sp's unkicked run at that instant, held by
* sources). Each source's current is read through a 1 V/A CCVS; .noise at 1 MHz with a summary of every
* noise generator gives each device's flicker (its _1overf part) and white parts into that node.
* Default solver: KLU breaks .noise. Run once for each bias point (benches/ringnoise.py).
.include header.spice
.include cells.spice
.include ring_op.spice
.include ring_bias.spice
.include tapload.sp
Vdd vdd 0 {vdd}
Vc vctl 0 {vctl} ac 1
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vb3 b3 0 {bb3*vdd}
Xring vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring
Xl_p1 vdd 0 p1 y_p1 tapload
Xl_n1 vdd 0 n1 y_n1 tapload
Xl_p2 vdd 0 p2 y_p2 tapload
Xl_n2 vdd 0 n2 y_n2 tapload
Xl_p3 vdd 0 p3 y_p3 tapload
Xl_n3 vdd 0 n3 y_n3 tapload
* the held nodes (xring.vt: the ring's inner tail node, by its flattened name)
Vhp1 p1 0 {hp1}
Vhn1 n1 0 {hn1}
Vhp2 p2 0 {hp2}
Vhn2 n2 0 {hn2}
Vhp3 p3 0 {hp3}
Vhn3 n3 0 {hn3}
Vhvt xring.vt 0 {hvt}
* the tap loads' outputs, held too: left to the operating point, a load on a tap near its switching point
* found outputs far outside the rails at ss and ff, and gate noise of 30 A/sqrt(Hz)
Vhy_p1 y_p1 0 {hy_p1}
Vhy_n1 y_n1 0 {hy_n1}
Vhy_p2 y_p2 0 {hy_p2}
Vhy_n2 y_n2 0 {hy_n2}
Vhy_p3 y_p3 0 {hy_p3}
Vhy_n3 y_n3 0 {hy_n3}
* each held node's current as a voltage, 1 V/A
Hop1 op1 0 Vhp1 1
Hon1 on1 0 Vhn1 1
Hop2 op2 0 Vhp2 1
Hon2 on2 0 Vhn2 1
Hop3 op3 0 Vhp3 1
Hon3 on3 0 Vhn3 1
Hovt ovt 0 Vhvt 1
.options rshunt=1e12
.control
* the node capacitance of p1 and vt at 1 GHz (q_max), from the held source's current
alter vhp1 ac = 1
ac lin 1 1g 1g
let cap_p1 = -imag(i(vhp1))/(2*pi*1e9)
print cap_p1
alter vhp1 ac = 0
alter vhvt ac = 1
ac lin 1 1g 1g
let cap_vt = -imag(i(vhvt))/(2*pi*1e9)
print cap_vt
alter vhvt ac = 0
* one frequency: the densities (A/sqrt(Hz)) of every device and generator are the current plot
foreach nd p1 n1 p2 n2 p3 n3 vt
  noise v(o$nd) vc lin 1 1meg 1meg 1
  echo "node $nd"
  print all
  destroy all
end
.endc
.end
