* ge_wwgen_1: WIN = CLK AND NOT (CLK through three inverters), a pulse on each rising CLK
.SUBCKT ge_wwgen_1 CLK VGND VNB VPB VPWR WIN
*.PININFO CLK:I VGND:I VNB:I VPB:I VPWR:I WIN:O
MP1 C1 CLK VPWR VPB pfet_01v8_hvt w=0.55 l=0.15
MN1 C1 CLK VGND VNB nfet_01v8 w=0.42 l=0.15
MP2 C2 C1 VPWR VPB pfet_01v8_hvt w=0.55 l=0.5
MN2 C2 C1 VGND VNB nfet_01v8 w=0.42 l=0.5
MP3 C3 C2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN3 C3 C2 VGND VNB nfet_01v8 w=0.42 l=0.15
MPB NB C3 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPA NB CLK VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MNB STACK C3 VGND VNB nfet_01v8 w=0.42 l=0.15
MNA NB CLK STACK VNB nfet_01v8 w=0.42 l=0.15
MPW WIN NB VPWR VPB pfet_01v8_hvt w=1 l=0.15
MNW WIN NB VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS
