* Transient abort with exit status 0 and a partial raw file
* The switch closes at its own threshold with no capacitance on the node, so the
* step size collapses at 1 ns. The control block writes the raw file and quits
* normally, which ngspice does with status 0 after the aborted run.
I1 0 a pwl(0 0 1n 0 1.001n 1m)
D1 a b dmod
L1 b 0 1n
S1 a 0 a 0 sw
.model dmod d
.model sw sw vt=0.5 vh=0.2 ron=1 roff=1g
.tran 1p 10n 0 1p
.control
run
write abort_switch.raw
quit
.endc
.end
