* RC step, 10 kOhm and 100 fF driven by a 1 ps step at 1 ns
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 10k
C1 out 0 100f
.option method=gear reltol=1e-3 abstol=1e-12
.tran 10p 10n 0 10p
.end
