* sampler (behavioural): inverting isolation stages, then an ideal track-and-hold that tracks while ref is
* low and holds from its rising edge onto 5 fF.
.subckt sampler vdd vss ref p n sp sn
Bip ip vss V = v(vdd) - v(p,vss)
Bin in vss V = v(vdd) - v(n,vss)
Btr trk vss V = v(vdd) - v(ref,vss)
Sp ip sp trk vss sw_th
Sn in sn trk vss sw_th
Chp sp vss {5e-15*cscale}
Chn sn vss {5e-15*cscale}
.model sw_th sw vt=0.35 vh=0.01 ron=500 roff=1e12
.ends sampler
