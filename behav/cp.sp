* cp (behavioural): while upg is high, 46 uA up into vctl and 3 x 46 uA into the junction z; dng the same down.
.subckt cp vdd vss upg dng ib vctl z
Bcp vss vctl I = 46e-6*(0.5*(1 + tanh((v(upg,vss) - v(vdd)/2)/0.02)) - 0.5*(1 + tanh((v(dng,vss) - v(vdd)/2)/0.02)))
Bcz vss z I = 138e-6*(0.5*(1 + tanh((v(upg,vss) - v(vdd)/2)/0.02)) - 0.5*(1 + tanh((v(dng,vss) - v(vdd)/2)/0.02)))
.ends cp
