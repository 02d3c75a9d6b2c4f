* Stand-in for sky130_fd_sc_hd__dfxbp_1 whose transient aborts on a fast D edge
* A step of D drives a current into a diode and an inductor that a switch then shorts, so a
* picosecond edge collapses the time step while a nanosecond edge runs through.
.subckt sky130_fd_sc_hd__dfxbp_1 CLK D VGND VNB VPB VPWR Q Q_N
G1 VGND a D VGND 1m
D1 a b dmod
L1 b VGND 1n
S1 a VGND a VGND sw
R1 Q VGND 1k
R2 Q_N VGND 1k
R3 CLK VGND 1meg
.model dmod d
.model sw sw vt=0.5 vh=0.2 ron=1 roff=1g
.ends
