.subckt ge_wdff_1 CLK D Q VGND VNB VPB VPWR WARN WIN
.ends
.subckt ge_wwgen_1 CLK VGND VNB VPB VPWR WIN
.ends
