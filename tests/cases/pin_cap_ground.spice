* Pin load of 2 fF to ground
.subckt pin_cap_ground A VGND VNB VPB VPWR
C1 A VGND 2f
.ends
