.SUBCKT ge_probe_1 A VGND VNB VPB VPWR X Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O Y:O
.ENDS
