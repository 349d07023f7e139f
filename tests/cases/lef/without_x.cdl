.SUBCKT ge_probe_1 A VGND VNB VPB VPWR
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I
.ENDS
