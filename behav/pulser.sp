* pulser (behavioural): pul is high for (2+pw) unit delays of 9 ps after ref rises, while en is high.
* A ramp node r rises at 1 V per pulse width while ref is high and is discharged (1 ps) while ref is low.
.subckt pulser vdd vss ref en pw0 pw1 pw2 pul
Bpw pw vss V = (v(pw0)>v(vdd)/2) + 2*(v(pw1)>v(vdd)/2) + 4*(v(pw2)>v(vdd)/2)
Br vss r I = v(ref,vss) > v(vdd)/2 ? 1/((2+v(pw))*9e-12) : -v(r)/1e-12
Cr r vss 1
Bpul pul vss V = v(vdd)*(v(en)>v(vdd)/2)*(v(ref)>v(vdd)/2)*(v(r)<1)
.ends pulser
