.subckt ge_isolo_1 A ISO VGND VNB VPB VPWR X
.ends
