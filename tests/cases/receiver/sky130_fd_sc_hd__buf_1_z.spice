* the receiver with its output misnamed Z, which the loader refuses
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR Z
X0 VPWR A a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 Z a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
X2 Z a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X3 VGND A a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends sky130_fd_sc_hd__buf_1
