* Pin load of 1 fF to ground and 1 fF to the supply
.subckt pin_cap_split A VGND VNB VPB VPWR
C1 A VGND 1f
C2 A VPWR 1f
.ends
