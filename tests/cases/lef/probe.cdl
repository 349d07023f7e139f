.SUBCKT ge_probe_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS

.SUBCKT ge_tall_1 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MN1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS

.SUBCKT ge_high_1 A VDDH VGND VNB VPB VPWR X
*.PININFO A:I VDDH:I VGND:I VNB:I VPB:I VPWR:I X:B
MP1 X A VDDH VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5
MN1 X A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
.ENDS
