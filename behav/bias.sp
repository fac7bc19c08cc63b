* bias (behavioural): ideal bias lines and vmid while en is high.
.subckt bias vdd vss en ib_gm ib_cp vmid
Bgm ib_gm vss V = 0.35*(v(en)>v(vdd)/2)
Bcp ib_cp vss V = 0.35*(v(en)>v(vdd)/2)
Bmid vmid vss V = 0.43*(v(en)>v(vdd)/2)
.ends bias
