* ub_einvn_close_1, extracted by Magic
.subckt ub_einvn_close_1 A TE_B VGND VNB VPB VPWR Z
X0 Z__label3xt1 enable pull_down_0__a_661_47t0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08125 ps=0.9 w=0.65 l=0.15
X1 enable__a_445_47t1 TE_B__label4xt1 VPWR__label2xt1 VPB__label6xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X2 enable__a_445_47t0 TE_B__label4xt0 VGND__label1xt0 VNB__label5xt2 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 pull_down_0 A__label0xt0 VGND__label1xt1 VNB__label5xt1 sky130_fd_pr__nfet_01v8 ad=0.08125 pd=0.9 as=0.17225 ps=1.83 w=0.65 l=0.15
X4 Z__label3xt0 TE_B__label4xt2 pull_up_0 VPB__label6xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.125 ps=1.25 w=1 l=0.15
X5 pull_up_0__a_149_297t0 A__label0xt1 VPWR__label2xt0 VPB__label6xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.15
Rw0 VGND__label1xn0 VGND__label1xt0 263.452
Rw1 VGND__label1xn0 VGND__label1xt1 167.739
Rw2 VGND VGND__label1xn0 0.164216
Rw3 Z Z__label3xt0 372.682
Rw4 Z Z__label3xt1 225.463
Rw5 VPWR__label2xn0 VPWR__label2xt1 395.916
Rw6 VPWR__label2xn0 VPWR__label2xt0 272.74
Rw7 VPWR VPWR__label2xn0 0.15925
Rw8 TE_B TE_B__label4xt2 461.043
Rw9 TE_B TE_B__label4xn0 152
Rw10 TE_B__label4xn0 TE_B__label4xt1 293.861
Rw11 TE_B__label4xn0 TE_B__label4xt0 200.674
Rw12 A A__label0xt1 575.154
Rw13 A A__label0xt0 505.618
Rw14 VPB__label6xt1 VPB__label6xt2 639.253
Rw15 VPB VPB__label6xt0 396.574
Rw16 VPB__label6xt0 VPB__label6xt1 236.761
Rw17 VNB VNB__label5xt2 6122.98
Rw18 VNB__label5xt1 VNB__label5xt2 3075.73
Rw19 VNB__label5xt0 VNB__label5xt1 1139.16
Rw20 pull_down_0 pull_down_0__a_661_47t0 46.1543
Rw21 enable__a_445_47n0 enable__a_445_47t0 270.93
Rw22 enable__a_445_47n0 enable__a_445_47t1 695.859
Rw23 enable enable__a_445_47n0 451.238
Rw24 pull_up_0 pull_up_0__a_149_297t0 49.2505
Cw0 A__label0xt0 TE_B__label4xn0 5.568e-17
Cw1 A__label0xt0 VGND__label1xn0 1.20365e-16
Cw2 A__label0xt0 VNB 1.45415e-16
Cw3 A__label0xt0 VPB__label6xt1 3.616e-17
Cw4 A__label0xt0 VPB__label6xt2 3.616e-17
Cw5 A__label0xt0 VPWR__label2xn0 3.558e-17
Cw6 A__label0xt0 Z__label3xt0 9.5295e-17
Cw7 A__label0xt0 enable__a_445_47n0 7.4265e-17
Cw8 A__label0xt0 pull_up_0__a_149_297t0 1.815e-18
Cw9 A__label0xt1 TE_B__label4xt1 2.784e-17
Cw10 A__label0xt1 TE_B__label4xt2 2.784e-17
Cw11 A__label0xt1 VGND__label1xn0 6.01825e-17
Cw12 A__label0xt1 VGND__label1xt1 6.01825e-17
Cw13 A__label0xt1 VNB 1.45415e-16
Cw14 A__label0xt1 VPB__label6xt2 7.232e-17
Cw15 A__label0xt1 VPWR__label2xn0 1.779e-17
Cw16 A__label0xt1 VPWR__label2xt0 1.779e-17
Cw17 A__label0xt1 Z__label3xt1 9.5295e-17
Cw18 A__label0xt1 enable__a_445_47n0 3.71325e-17
Cw19 A__label0xt1 enable__a_445_47t1 3.71325e-17
Cw20 A__label0xt1 pull_up_0__a_149_297t0 1.815e-18
Cw21 TE_B__label4xn0 VGND__label1xn0 2.5915e-17
Cw22 TE_B__label4xn0 VNB 1.0076e-16
Cw23 TE_B__label4xn0 VPB__label6xt1 3.3265e-17
Cw24 TE_B__label4xn0 VPB__label6xt2 3.3265e-17
Cw25 TE_B__label4xn0 VPWR__label2xn0 2.95e-17
Cw26 TE_B__label4xn0 Z__label3xt0 1.911e-17
Cw27 TE_B__label4xn0 enable__a_445_47n0 2.1125e-17
Cw28 TE_B__label4xt1 VGND__label1xn0 1.29575e-17
Cw29 TE_B__label4xt1 VNB 5.038e-17
Cw30 TE_B__label4xt1 VPB__label6xt2 3.3265e-17
Cw31 TE_B__label4xt1 VPWR__label2xn0 1.475e-17
Cw32 TE_B__label4xt1 Z__label3xt1 9.555e-18
Cw33 TE_B__label4xt1 enable__a_445_47n0 1.05625e-17
Cw34 TE_B__label4xt2 VGND__label1xt1 1.29575e-17
Cw35 TE_B__label4xt2 VNB 5.038e-17
Cw36 TE_B__label4xt2 VPB__label6xt2 3.3265e-17
Cw37 TE_B__label4xt2 VPWR__label2xt0 1.475e-17
Cw38 TE_B__label4xt2 Z__label3xt1 9.555e-18
Cw39 TE_B__label4xt2 enable__a_445_47t1 1.05625e-17
Cw40 VGND__label1xn0 VNB 4.48178e-16
Cw41 VGND__label1xn0 VPB__label6xt1 5.95e-18
Cw42 VGND__label1xn0 VPB__label6xt2 1.19e-17
Cw43 VGND__label1xn0 VPWR__label2xn0 2.38425e-17
Cw44 VGND__label1xn0 Z__label3xt0 4.4525e-17
Cw45 VGND__label1xn0 Z__label3xt1 2.22625e-17
Cw46 VGND__label1xn0 enable__a_445_47n0 1.08968e-16
Cw47 VGND__label1xn0 pull_down_0__a_661_47t0 8.4375e-18
Cw48 VGND__label1xn0 pull_up_0__a_149_297t0 1.125e-18
Cw49 VGND__label1xt1 VNB 1.49393e-16
Cw50 VGND__label1xt1 VPB__label6xt2 5.95e-18
Cw51 VGND__label1xt1 VPWR__label2xt0 7.9475e-18
Cw52 VGND__label1xt1 Z__label3xt1 2.22625e-17
Cw53 VGND__label1xt1 enable__a_445_47t1 3.63225e-17
Cw54 VGND__label1xt1 pull_down_0__a_661_47t0 2.8125e-18
Cw55 VGND__label1xt1 pull_up_0__a_149_297t0 3.75e-19
Cw56 VNB VPB__label6xt1 2.39788e-16
Cw57 VNB VPB__label6xt2 7.19363e-16
Cw58 VNB VPWR__label2xn0 3.51578e-16
Cw59 VNB VPWR__label2xt0 1.17193e-16
Cw60 VNB Z__label3xt0 5.437e-17
Cw61 VNB Z__label3xt1 5.437e-17
Cw62 VNB enable__a_445_47n0 1.19302e-16
Cw63 VNB enable__a_445_47t1 3.97675e-17
Cw64 VPB__label6xt1 VPWR__label2xn0 4.90375e-17
Cw65 VPB__label6xt1 Z__label3xt0 1.73375e-17
Cw66 VPB__label6xt1 enable__a_445_47n0 2.08325e-17
Cw67 VPB__label6xt2 VPWR__label2xn0 9.8075e-17
Cw68 VPB__label6xt2 VPWR__label2xt0 4.90375e-17
Cw69 VPB__label6xt2 Z__label3xt0 1.73375e-17
Cw70 VPB__label6xt2 Z__label3xt1 3.4675e-17
Cw71 VPB__label6xt2 enable__a_445_47n0 4.1665e-17
Cw72 VPB__label6xt2 enable__a_445_47t1 2.08325e-17
Cw73 VPWR__label2xn0 Z__label3xt0 1.836e-16
Cw74 VPWR__label2xn0 Z__label3xt1 9.18e-17
Cw75 VPWR__label2xn0 enable__a_445_47n0 6.45225e-17
Cw76 VPWR__label2xn0 pull_up_0__a_149_297t0 1.21725e-17
Cw77 VPWR__label2xt0 Z__label3xt1 9.18e-17
Cw78 VPWR__label2xt0 enable__a_445_47t1 2.15075e-17
Cw79 VPWR__label2xt0 pull_up_0__a_149_297t0 4.0575e-18
Cw80 Z__label3xt0 enable__a_445_47n0 4.641e-17
Cw81 Z__label3xt0 pull_down_0__a_661_47t0 4.01e-18
Cw82 Z__label3xt0 pull_up_0__a_149_297t0 3.99e-18
Cw83 Z__label3xt1 enable__a_445_47n0 2.3205e-17
Cw84 Z__label3xt1 enable__a_445_47t1 2.3205e-17
Cw85 Z__label3xt1 pull_down_0__a_661_47t0 4.01e-18
Cw86 Z__label3xt1 pull_up_0__a_149_297t0 3.99e-18
Cw87 enable__a_445_47n0 pull_down_0__a_661_47t0 2.865e-18
Cw88 enable__a_445_47t1 pull_down_0__a_661_47t0 9.55e-19
.ends ub_einvn_close_1
