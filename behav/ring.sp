* ring (behavioural): a phase integrator standing in for the three-stage ring while the loop is closed on
* behavioural blocks. f = 3.5 GHz + 140 MHz per band step + 1.0 GHz/V * (vctl - 0.35 V), the aims of
* docs/conventions.md; taps 60 degrees apart, n taps opposite their p taps, edges shaped by tanh.
.subckt ring vdd vss vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3
Bband band vss V = (v(b0)>v(vdd)/2) + 2*(v(b1)>v(vdd)/2) + 4*(v(b2)>v(vdd)/2) + 8*(v(b3)>v(vdd)/2)
* phase in cycles: an XSPICE integrator of the frequency in GHz (0 at the operating point)
Bf fghz vss V = 3.5 + 0.14*v(band) + 1.0*(v(vctl,vss)-0.35)
Aph fghz ph ring_int
.model ring_int int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)
Bp1 p1 vss V = v(vdd)/2*(1 + tanh(4*sin(6.283185307*v(ph))))
Bn1 n1 vss V = v(vdd)/2*(1 - tanh(4*sin(6.283185307*v(ph))))
Bp2 p2 vss V = v(vdd)/2*(1 + tanh(4*sin(6.283185307*v(ph) - 2.094395102)))
Bn2 n2 vss V = v(vdd)/2*(1 - tanh(4*sin(6.283185307*v(ph) - 2.094395102)))
Bp3 p3 vss V = v(vdd)/2*(1 + tanh(4*sin(6.283185307*v(ph) - 4.188790205)))
Bn3 n3 vss V = v(vdd)/2*(1 - tanh(4*sin(6.283185307*v(ph) - 4.188790205)))
.ends ring
