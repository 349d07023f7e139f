* ge_isolo_1: X = A AND NOT ISO, clamped low while ISO is high
.SUBCKT ge_isolo_1 A ISO VGND VNB VPB VPWR X
*.PININFO A:I ISO:I VGND:I VNB:I VPB:I VPWR:I X:O
MPI ISO_B ISO VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNI ISO_B ISO VGND VNB nfet_01v8 w=0.42 l=0.15
MPB N ISO_B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPA N A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNB STACK ISO_B VGND VNB nfet_01v8 w=0.42 l=0.15
MNA N A STACK VNB nfet_01v8 w=0.42 l=0.15
MPX X N VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNX X N VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS
