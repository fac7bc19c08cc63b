* a deck that stops: a node in exponential runaway ("timestep too small" near 3 ns of 5)
I1 0 b PWL(0 0 1n 0 1.1n 1m)
B1 b 0 I = -1e-3*exp(40*v(b))
C1 b 0 1f
R1 b 0 1meg
.tran 1p 5n
.end
