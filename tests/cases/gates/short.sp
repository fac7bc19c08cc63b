* a deck that ends at 5 ns, where its bench asks for 10 ns
V1 a 0 PWL(0 0 1n 0 1.1n 0.7)
R1 a b 1k
C1 b 0 1f
.tran 1p 5n
.end
