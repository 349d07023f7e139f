* ge_wdff_1: Q = D at rising CLK (master-slave), DD = D through t_buf (a stacked pre-driver and a wide driver) into the detector of ge_wdet_1, WARN set by a DD edge while WIN is high, cleared while CLK is low
.SUBCKT ge_wdff_1 CLK D Q VGND VNB VPB VPWR WARN WIN
*.PININFO CLK:I D:I Q:O VGND:I VNB:I VPB:I VPWR:I WARN:O WIN:I
MPCLKN CLK_N CLK VPWR VPB pfet_01v8_hvt w=0.64 l=0.15
MNCLKN CLK_N CLK VGND VNB nfet_01v8 w=0.42 l=0.15
MPCLKP CLK_P CLK_N VPWR VPB pfet_01v8_hvt w=0.64 l=0.15
MNCLKP CLK_P CLK_N VGND VNB nfet_01v8 w=0.42 l=0.15
MPD D_N D VPWR VPB pfet_01v8_hvt w=0.84 l=0.15
MND D_N D VGND VNB nfet_01v8 w=0.64 l=0.15
MPPASSM MASTER CLK_P D_N VPB pfet_01v8_hvt w=0.42 l=0.15
MNPASSM MASTER CLK_N D_N VNB nfet_01v8 w=0.42 l=0.15
MPM MASTER_N MASTER VPWR VPB pfet_01v8_hvt w=0.75 l=0.15
MNM MASTER_N MASTER VGND VNB nfet_01v8 w=0.64 l=0.15
MPKEEPM1 KEEP_MP MASTER_N VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPKEEPM2 MASTER CLK_N KEEP_MP VPB pfet_01v8_hvt w=0.42 l=0.15
MNKEEPM1 KEEP_MN MASTER_N VGND VNB nfet_01v8 w=0.42 l=0.15
MNKEEPM2 MASTER CLK_P KEEP_MN VNB nfet_01v8 w=0.42 l=0.15
MPPASSS SLAVE CLK_N MASTER_N VPB pfet_01v8_hvt w=0.42 l=0.15
MNPASSS SLAVE CLK_P MASTER_N VNB nfet_01v8 w=0.42 l=0.15
MPS SLAVE_N SLAVE VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNS SLAVE_N SLAVE VGND VNB nfet_01v8 w=0.65 l=0.15
MPKEEPS1 KEEP_SP SLAVE_N VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPKEEPS2 SLAVE CLK_P KEEP_SP VPB pfet_01v8_hvt w=0.42 l=0.15
MNKEEPS1 KEEP_SN SLAVE_N VGND VNB nfet_01v8 w=0.42 l=0.15
MNKEEPS2 SLAVE CLK_N KEEP_SN VNB nfet_01v8 w=0.42 l=0.15
MPQ Q SLAVE_N VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNQ Q SLAVE_N VGND VNB nfet_01v8 w=0.65 l=0.15
MPBUF1 DD_N D VPWR VPB pfet_01v8_hvt w=1 l=0.15 m=2
MNBUF1 DD_N D BUFFER_STACK VNB nfet_01v8 w=0.42 l=0.15
MNBUF2 BUFFER_STACK D VGND VNB nfet_01v8 w=0.42 l=0.15
MPBUF3 DD DD_N VPWR VPB pfet_01v8_hvt w=1 l=0.15 m=4
MNBUF3 DD DD_N VGND VNB nfet_01v8 w=0.7 l=0.15 m=3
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
