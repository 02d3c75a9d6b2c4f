* RC step saving a node that does not exist
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 10k
C1 out 0 100f
.save v(out) v(nowhere)
.tran 10p 10n 0 10p
.end
