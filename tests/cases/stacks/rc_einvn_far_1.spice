* einvn_far_1 written as an RC extraction writes it: no device terminal sits on Z,
* and the internal enable net is split in two pieces
.subckt ub_einvn_far_1 A TE_B VGND VNB VPB VPWR Z
X0 enable__0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 enable__1 TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 up TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Z__label0xt1 A up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 down enable__2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Z__label0xt2 A down VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 Z Z__label0xt1 12.5
R1 Z__label0xt1 Z__label0xt2 8.1
R2 enable__0 enable__1 20.2
R3 enable__1 enable__2 31.7
C0 Z VGND 0.2f
.ends ub_einvn_far_1
