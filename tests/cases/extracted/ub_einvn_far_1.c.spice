* written by signoff extract from the layout of umbrellabus draw, with parasitics = "c"
* ub_einvn_far_1, extracted by Magic
.subckt ub_einvn_far_1 A TE_B VGND VNB VPB VPWR Z
X0 Z A pull_down_0 VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08125 ps=0.9 w=0.65 l=0.15
X1 enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X2 enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 pull_down_0 enable VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08125 pd=0.9 as=0.17225 ps=1.83 w=0.65 l=0.15
X4 Z A pull_up_0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.125 ps=1.25 w=1 l=0.15
X5 pull_up_0 TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.15
Cw0 A TE_B 1.4217e-16
Cw1 A VGND 1.9265e-16
Cw2 A VNB 2.8036e-16
Cw3 A VPB 1.5272e-16
Cw4 A VPWR 3.587e-17
Cw5 A Z 3.0315e-16
Cw6 A enable 1.1661e-16
Cw7 A pull_down_0 2.99e-18
Cw8 TE_B VGND 6.729e-17
Cw9 TE_B VNB 2.2893e-16
Cw10 TE_B VPB 1.3914e-16
Cw11 TE_B VPWR 9.299e-17
Cw12 TE_B Z 3.024e-17
Cw13 TE_B enable 5.286e-17
Cw14 TE_B pull_up_0 4.8e-18
Cw15 VGND VNB 5.969e-16
Cw16 VGND VPB 2.134e-17
Cw17 VGND VPWR 4.11e-17
Cw18 VGND Z 1.2418e-16
Cw19 VGND enable 1.3554e-16
Cw20 VGND pull_down_0 1.125e-17
Cw21 VGND pull_up_0 1.97e-18
Cw22 VNB VPB 9.5915e-16
Cw23 VNB VPWR 4.6359e-16
Cw24 VNB Z 1.2538e-16
Cw25 VNB enable 1.3931e-16
Cw26 VPB VPWR 1.9184e-16
Cw27 VPB Z 7.061e-17
Cw28 VPB enable 7.557e-17
Cw29 VPWR Z 4.0489e-16
Cw30 VPWR enable 7.79e-17
Cw31 VPWR pull_up_0 1.623e-17
Cw32 Z enable 4.258e-17
Cw33 Z pull_down_0 6.31e-18
Cw34 Z pull_up_0 7.93e-18
.ends ub_einvn_far_1
