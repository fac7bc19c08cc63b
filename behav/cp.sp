* cp (behavioural): 20 uA up into vctl while upg is high, 20 uA down while dng is high.
.subckt cp vdd vss upg dng ib vctl
Bcp vss vctl I = 20e-6*(0.5*(1 + tanh((v(upg,vss) - v(vdd)/2)/0.02)) - 0.5*(1 + tanh((v(dng,vss) - v(vdd)/2)/0.02)))
.ends cp
