* gmcell (behavioural): 80 uS transconductor, saturating at 150 uA, into vctl only while pul is high.
.subckt gmcell vdd vss sp sn pul ib vctl
Bgm vss vctl I = 150e-6*tanh(80e-6*v(sp,sn)/150e-6) * 0.5*(1 + tanh((v(pul,vss) - v(vdd)/2)/0.02))
.ends gmcell
