* written by signoff extract from the layout of umbrellabus draw, with parasitics = "c"
* ub_einvn_close_1, extracted by Magic
.subckt ub_einvn_close_1 A TE_B VGND VNB VPB VPWR Z
X0 Z enable pull_down_0 VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08125 ps=0.9 w=0.65 l=0.15
X1 enable TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X2 enable TE_B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 pull_down_0 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08125 pd=0.9 as=0.17225 ps=1.83 w=0.65 l=0.15
X4 Z TE_B pull_up_0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.125 ps=1.25 w=1 l=0.15
X5 pull_up_0 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.15
Cw0 A TE_B 1.1136e-16
Cw1 A VGND 2.4073e-16
Cw2 A VNB 2.9083e-16
Cw3 A VPB 1.4464e-16
Cw4 A VPWR 7.116e-17
Cw5 A Z 1.9059e-16
Cw6 A enable 1.4853e-16
Cw7 A pull_up_0 3.63e-18
Cw8 TE_B VGND 5.183e-17
Cw9 TE_B VNB 2.0152e-16
Cw10 TE_B VPB 1.3306e-16
Cw11 TE_B VPWR 5.9e-17
Cw12 TE_B Z 3.822e-17
Cw13 TE_B enable 4.225e-17
Cw14 VGND VNB 5.9757e-16
Cw15 VGND VPB 2.38e-17
Cw16 VGND VPWR 3.179e-17
Cw17 VGND Z 8.905e-17
Cw18 VGND enable 1.4529e-16
Cw19 VGND pull_down_0 1.125e-17
Cw20 VGND pull_up_0 1.5e-18
Cw21 VNB VPB 9.5915e-16
Cw22 VNB VPWR 4.6877e-16
Cw23 VNB Z 1.0874e-16
Cw24 VNB enable 1.5907e-16
Cw25 VPB VPWR 1.9615e-16
Cw26 VPB Z 6.935e-17
Cw27 VPB enable 8.333e-17
Cw28 VPWR Z 3.672e-16
Cw29 VPWR enable 8.603e-17
Cw30 VPWR pull_up_0 1.623e-17
Cw31 Z enable 9.282e-17
Cw32 Z pull_down_0 8.02e-18
Cw33 Z pull_up_0 7.98e-18
Cw34 enable pull_down_0 3.82e-18
.ends ub_einvn_close_1
