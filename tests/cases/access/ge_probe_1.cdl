.SUBCKT ge_probe_1 A VGND VNB VPB VPWR
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I
MN1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS
