* outbuf (behavioural): switches at the crossing of p and n; 5 ps edges through an RC.
.subckt outbuf vdd vss p n out
Bo o vss V = v(vdd)*0.5*(1 + tanh((v(p) - v(n))/0.02))
Ro o out 1k
Co out vss 5f
.ends outbuf
