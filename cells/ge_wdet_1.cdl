* ge_wdet_1: P = DD XOR E2 (E2 is DD through the long-channel I1 and I2), a pulse on each DD edge. WARN = NOT DYNAMIC, set by P AND WIN, cleared while CLK is low
.SUBCKT ge_wdet_1 CLK DD VGND VNB VPB VPWR WARN WIN
*.PININFO CLK:I DD:I VGND:I VNB:I VPB:I VPWR:I WARN:O WIN:I
MPI1 E1 DD VPWR VPB pfet_01v8_hvt w=0.9 l=0.5
MNI1 E1 DD VGND VNB nfet_01v8 w=0.42 l=1.0
MPI2 E2 E1 VPWR VPB pfet_01v8_hvt w=0.96 l=0.15
MNI2 E2 E1 VGND VNB nfet_01v8 w=0.42 l=0.15
MPI3 P DD E2 VPB pfet_01v8_hvt w=0.96 l=0.15
MNI3 P DD E1 VNB nfet_01v8 w=0.42 l=0.15
MPT P E2 DD VPB pfet_01v8_hvt w=0.94 l=0.15
MNT P E1 DD VNB nfet_01v8 w=0.42 l=0.15
MPPRE DYNAMIC CLK VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPKEEP DYNAMIC WARN VPWR VPB pfet_01v8_hvt w=0.42 l=0.65
MNEDGE DYNAMIC P STACK VNB nfet_01v8 w=0.7 l=0.15
MNWIN STACK WIN VGND VNB nfet_01v8 w=0.7 l=0.15
MPWARN WARN DYNAMIC VPWR VPB pfet_01v8_hvt w=0.96 l=0.15
MNWARN WARN DYNAMIC VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
