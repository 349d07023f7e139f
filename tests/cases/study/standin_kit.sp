* DRIVERS
* The buffers pass their input through unchanged, so every pin is at its source's time and the
* study stand-ins, which read the source schedule, stay in step with the pins.
.subckt sky130_fd_sc_hd__clkbuf_1 A VGND VNB VPB VPWR X
ebuffer X VGND A VGND 1
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
ebuffer X VGND A VGND 1
.ends

* LOADS
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
cinput A VGND 2f
routput Y VGND 1meg
.ends

.subckt sky130_fd_sc_hd__or2_1 A B VGND VNB VPB VPWR X
cinput A VGND 2f
routput X VGND 1meg
.ends
