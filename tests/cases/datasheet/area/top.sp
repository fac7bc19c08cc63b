* top: includes the leaf and instantiates it twice, once with m=3 and a parameter override
.include leaf.sp
.subckt top a b vdd vss
X1 a b vdd vss leaf
X2 a b vdd vss leaf k=1 m=3
+ 
C2 a vss 2p
.ends top
