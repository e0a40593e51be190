* deliberate test bug: the far devices of einvn drive 1 under the close cell's name
.subckt ub_einvn_close_1 A TE_B VGND VNB VPB VPWR Z
Xenable_p0 enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1696 pd=1.81 as=0.1696 ps=1.81
Xenable_n0 enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1113 pd=1.37 as=0.1113 ps=1.37
Xpull_up_enable0 pull_up_0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.105 pd=1.21 as=0.265 ps=2.53
Xpull_up_data0 Z A pull_up_0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.265 pd=2.53 as=0.105 ps=1.21
Xpull_down_enable0 pull_down_0 enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.06825 pd=0.86 as=0.17225 ps=1.83
Xpull_down_data0 Z A pull_down_0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17225 pd=1.83 as=0.06825 ps=0.86
.ends ub_einvn_close_1
