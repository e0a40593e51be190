* the receiver's devices as the kit draws them, without wiring, for the deck and port tests
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 X a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X2 X a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X3 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends sky130_fd_sc_hd__buf_1
