* lpf (behavioural): the same passives as blocks/lpf.sp with an ideal hold switch.
.subckt lpf vctl vss vmid hold z
Rz vctl z {12.5e3*rscale}
Cz z vss {5.5e-12*cscale}
Cp vctl vss {110e-15*cscale}
Shold z vmid hold vss sw_hold
.model sw_hold sw vt=0.35 vh=0.01 ron=1e3 roff=1e12
.ends lpf
