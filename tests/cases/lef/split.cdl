.subckt ge_probe_1 A VGND VNB
+ VPB VPWR X
*.PININFO A:I VGND:I VNB:I
*.PININFO VPB:I VPWR:I X:O
MP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN1 X A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.65 l=0.15
.ends
