* RC step halted halfway by a stop condition
Vin in 0 pwl(0 0 1n 0 1.001n 1)
R1 in out 10k
C1 out 0 100f
.tran 10p 10n 0 10p
.control
stop when v(out) > 0.5
run
write stop_early.raw
quit
.endc
.end
