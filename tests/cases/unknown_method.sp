* RC step with a misspelt integration method (gaer), which ngspice 45 warns of and then ignores
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 10k
C1 out 0 100f
.option method=gaer reltol=1e-3 abstol=1e-12
.tran 10p 10n 0 10p
.end
