* ring (behavioural): a phase integrator standing in for the three-stage ring while the loop is closed on
* behavioural blocks. f = 3.5 GHz + 140 MHz per band step + 1.0 GHz/V * (vctl - 0.35 V), the aims of
* doc/conventions.md; taps 60 degrees apart, n taps opposite their p taps, edges shaped by tanh.
.subckt ring vdd vss vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3
Bband band vss V = (v(b0)>v(vdd)/2) + 2*(v(b1)>v(vdd)/2) + 4*(v(b2)>v(vdd)/2) + 8*(v(b3)>v(vdd)/2)
* phase in cycles: an XSPICE integrator of the frequency in GHz (0 at the operating point)
Bf fghz vss V = 3.5 + 0.14*v(band) + 1.0*(v(vctl,vss)-0.35)
Aph fghz ph ring_int
.model ring_int int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)
Bp1 p1i vss V = v(vdd)/2*(1 + tanh(4*sin(6.283185307*v(ph))))
Bn1 n1i vss V = v(vdd)/2*(1 - tanh(4*sin(6.283185307*v(ph))))
Bp2 p2i vss V = v(vdd)/2*(1 + tanh(4*sin(6.283185307*v(ph) - 2.094395102)))
Bn2 n2i vss V = v(vdd)/2*(1 - tanh(4*sin(6.283185307*v(ph) - 2.094395102)))
Bp3 p3i vss V = v(vdd)/2*(1 + tanh(4*sin(6.283185307*v(ph) - 4.188790205)))
Bn3 n3i vss V = v(vdd)/2*(1 - tanh(4*sin(6.283185307*v(ph) - 4.188790205)))
* 200 Ohm and 2 fF: each tap is a node with an output resistance, as a driven transistor load expects
Rp1 p1i p1 200
Rn1 n1i n1 200
Rp2 p2i p2 200
Rn2 n2i n2 200
Rp3 p3i p3 200
Rn3 n3i n3 200
Cp1 p1 vss 2f
Cn1 n1 vss 2f
Cp2 p2 vss 2f
Cn2 n2 vss 2f
Cp3 p3 vss 2f
Cn3 n3 vss 2f
.ends ring
