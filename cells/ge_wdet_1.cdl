* ge_wdet_1: P = DD XNOR E1 (E1 is DD through B1 and I1), a pulse on each DD edge. WARN = NOT DYNAMIC, set by P AND WIN, cleared while CLK is low
.SUBCKT ge_wdet_1 CLK DD VGND VNB VPB VPWR WARN WIN
*.PININFO CLK:I DD:I VGND:I VNB:I VPB:I VPWR:I WARN:O WIN:I
MPB1 INNER DD VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNB1 INNER DD VGND VNB nfet_01v8 w=0.42 l=0.15
MPB2 DELAYED INNER VPWR VPB pfet_01v8_hvt w=0.55 l=0.5
MNB2 DELAYED INNER VGND VNB nfet_01v8 w=0.42 l=0.5
MPI1 E1 DELAYED VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNI1 E1 DELAYED VGND VNB nfet_01v8 w=0.42 l=0.15
MPI2 E2 E1 VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNI2 E2 E1 VGND VNB nfet_01v8 w=0.42 l=0.15
MPI3 P DD E2 VPB pfet_01v8_hvt w=1 l=0.15
MNI3 P DD E1 VNB nfet_01v8 w=0.42 l=0.15
MPT P E2 DD VPB pfet_01v8_hvt w=0.42 l=0.15
MNT P E1 DD VNB nfet_01v8 w=0.42 l=0.15
MPPRE DYNAMIC CLK VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPKEEP DYNAMIC WARN VPWR VPB pfet_01v8_hvt w=0.42 l=0.35
MNEDGE DYNAMIC P STACK VNB nfet_01v8 w=0.65 l=0.15
MNWIN STACK WIN VGND VNB nfet_01v8 w=0.65 l=0.15
MPWARN WARN DYNAMIC VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNWARN WARN DYNAMIC VGND VNB nfet_01v8 w=0.42 l=0.15
.ENDS
