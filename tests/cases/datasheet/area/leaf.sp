* leaf: a 2-stack, a parameterised device, a capacitor, a resistor and a wire load (known counts)
.subckt leaf a b vdd vss params: k=3
N1 a b x vss nmos_lvt l=20n nfin=2
N2 x b vss vss nmos_lvt l=20n nfin=2   $ second gate of the stack: a device of its own
N3 a b vdd vdd pmos_lvt l=20n nfin={2*k} m=2
C1 a vss {10f*cscale}
R1 a b {1k*rscale}
Cw_a a vss {cwire}
.ends leaf
