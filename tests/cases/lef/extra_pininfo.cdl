.SUBCKT ge_probe_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O Y:O
.ENDS
