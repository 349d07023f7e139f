.subckt ge_wdet_1 CLK DD VGND VNB VPB VPWR WARN WIN
.ends
.subckt ge_wwgen_1 CLK VGND VNB VPB VPWR WIN
.ends
