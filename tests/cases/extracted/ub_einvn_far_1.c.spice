* written by signoff extract from the layout of umbrellabus draw, with parasitics = "c"
* ub_einvn_far_1, extracted by Magic
.subckt ub_einvn_far_1 A TE_B VGND VNB VPB VPWR Z
X0 enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 pull_down_0 enable VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08125 pd=0.9 as=0.17225 ps=1.83 w=0.65 l=0.15
X2 enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X3 Z A pull_up_0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.125 ps=1.25 w=1 l=0.15
X4 Z A pull_down_0 VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08125 ps=0.9 w=0.65 l=0.15
X5 pull_up_0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.15
Cw0 A TE_B 1.4472e-16
Cw1 A VGND 1.8017e-16
Cw2 A VNB 2.7204e-16
Cw3 A VPB 1.5009e-16
Cw4 A VPWR 3.575e-17
Cw5 A Z 2.8964e-16
Cw6 A enable 1.1549e-16
Cw7 A pull_down_0 3.07e-18
Cw8 TE_B VGND 6.429e-17
Cw9 TE_B VNB 2.2199e-16
Cw10 TE_B VPB 1.3525e-16
Cw11 TE_B VPWR 9.073e-17
Cw12 TE_B Z 3.007e-17
Cw13 TE_B enable 5.517e-17
Cw14 TE_B pull_up_0 4.8e-18
Cw15 VGND VNB 5.9563e-16
Cw16 VGND VPB 2.677e-17
Cw17 VGND VPWR 4.829e-17
Cw18 VGND Z 1.2421e-16
Cw19 VGND enable 1.3918e-16
Cw20 VGND pull_down_0 1.125e-17
Cw21 VGND pull_up_0 1.97e-18
Cw22 VNB VPB 9.5915e-16
Cw23 VNB VPWR 4.6735e-16
Cw24 VNB Z 1.2153e-16
Cw25 VNB enable 1.3213e-16
Cw26 VPB VPWR 1.9332e-16
Cw27 VPB Z 6.689e-17
Cw28 VPB enable 7.248e-17
Cw29 VPWR Z 3.8712e-16
Cw30 VPWR enable 7.563e-17
Cw31 VPWR pull_up_0 1.624e-17
Cw32 Z enable 4.365e-17
Cw33 Z pull_down_0 6.31e-18
Cw34 Z pull_up_0 7.96e-18
.ends ub_einvn_far_1
