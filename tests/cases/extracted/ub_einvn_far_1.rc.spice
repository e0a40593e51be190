* written by signoff extract signoff/umbrellabus.toml from the layout of umbrellabus draw, with parasitics = "rc"
* ub_einvn_far_1, extracted by Magic
.subckt ub_einvn_far_1 A TE_B VGND VNB VPB VPWR Z
X0 Z__label3xt0 A__label0xt0 pull_down_0 VNB__label5xt2 sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08125 ps=0.9 w=0.65 l=0.15
X1 enable__a_445_47t1 TE_B__label4xt1 VPWR__label2xt1 VPB__label6xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X2 enable__a_445_47t0 TE_B__label4xt0 VGND__label1xt0 VNB__label5xt1 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 pull_down_0__a_661_47t0 enable VGND__label1xt1 VNB__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.08125 pd=0.9 as=0.17225 ps=1.83 w=0.65 l=0.15
X4 Z__label3xt1 A__label0xt1 pull_up_0 VPB__label6xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.125 ps=1.25 w=1 l=0.15
X5 pull_up_0__a_149_297t0 TE_B__label4xt2 VPWR__label2xt0 VPB__label6xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.15
Rw0 VGND__label1xn0 VGND__label1xt0 263.452
Rw1 VGND__label1xn0 VGND__label1xt1 167.739
Rw2 VGND VGND__label1xn0 0.164216
Rw3 Z Z__label3xt1 372.899
Rw4 Z Z__label3xt0 225.631
Rw5 VPWR__label2xn0 VPWR__label2xt1 395.916
Rw6 VPWR__label2xn0 VPWR__label2xt0 272.74
Rw7 VPWR VPWR__label2xn0 0.15925
Rw8 A A__label0xt1 574.703
Rw9 A A__label0xt0 506.068
Rw10 TE_B TE_B__label4xt2 523.538
Rw11 TE_B TE_B__label4xn0 152
Rw12 TE_B__label4xn0 TE_B__label4xt1 293.861
Rw13 TE_B__label4xn0 TE_B__label4xt0 200.674
Rw14 VPB__label6xt1 VPB__label6xt2 639.253
Rw15 VPB VPB__label6xt0 396.574
Rw16 VPB__label6xt0 VPB__label6xt2 236.761
Rw17 VNB VNB__label5xt1 6122.98
Rw18 VNB__label5xt0 VNB__label5xt1 3075.73
Rw19 VNB__label5xt0 VNB__label5xt2 1139.16
Rw20 pull_down_0 pull_down_0__a_661_47t0 46.1543
Rw21 enable__a_445_47n0 enable__a_445_47t0 270.93
Rw22 enable__a_445_47n0 enable__a_445_47t1 695.859
Rw23 enable enable__a_445_47n0 388.743
Rw24 pull_up_0 pull_up_0__a_149_297t0 49.2505
Cw0 A__label0xt0 TE_B__label4xn0 3.55425e-17
Cw1 A__label0xt0 TE_B__label4xt0 3.55425e-17
Cw2 A__label0xt0 VGND__label1xn0 9.6325e-17
Cw3 A__label0xt0 VNB 1.4018e-16
Cw4 A__label0xt0 VPB__label6xt1 7.636e-17
Cw5 A__label0xt0 VPWR__label2xn0 1.7935e-17
Cw6 A__label0xt0 Z__label3xt0 1.51575e-16
Cw7 A__label0xt0 enable__a_445_47n0 5.8305e-17
Cw8 A__label0xt0 pull_down_0__a_661_47t0 1.495e-18
Cw9 A__label0xt1 TE_B__label4xt2 7.1085e-17
Cw10 A__label0xt1 VGND__label1xn0 4.81625e-17
Cw11 A__label0xt1 VGND__label1xt1 4.81625e-17
Cw12 A__label0xt1 VNB 1.4018e-16
Cw13 A__label0xt1 VPB__label6xt1 3.818e-17
Cw14 A__label0xt1 VPB__label6xt2 3.818e-17
Cw15 A__label0xt1 VPWR__label2xn0 8.9675e-18
Cw16 A__label0xt1 VPWR__label2xt0 8.9675e-18
Cw17 A__label0xt1 Z__label3xt1 1.51575e-16
Cw18 A__label0xt1 enable__a_445_47n0 2.91525e-17
Cw19 A__label0xt1 enable__a_445_47t1 2.91525e-17
Cw20 A__label0xt1 pull_down_0__a_661_47t0 1.495e-18
Cw21 TE_B__label4xn0 VGND__label1xn0 1.68225e-17
Cw22 TE_B__label4xn0 VNB 5.72325e-17
Cw23 TE_B__label4xn0 VPB__label6xt1 3.4785e-17
Cw24 TE_B__label4xn0 VPWR__label2xn0 2.32475e-17
Cw25 TE_B__label4xn0 Z__label3xt0 7.56e-18
Cw26 TE_B__label4xn0 enable__a_445_47n0 1.3215e-17
Cw27 TE_B__label4xn0 pull_up_0__a_149_297t0 1.2e-18
Cw28 TE_B__label4xt0 VGND__label1xn0 1.68225e-17
Cw29 TE_B__label4xt0 VNB 5.72325e-17
Cw30 TE_B__label4xt0 VPB__label6xt1 3.4785e-17
Cw31 TE_B__label4xt0 VPWR__label2xn0 2.32475e-17
Cw32 TE_B__label4xt0 Z__label3xt0 7.56e-18
Cw33 TE_B__label4xt0 enable__a_445_47n0 1.3215e-17
Cw34 TE_B__label4xt0 pull_up_0__a_149_297t0 1.2e-18
Cw35 TE_B__label4xt2 VGND__label1xn0 1.68225e-17
Cw36 TE_B__label4xt2 VGND__label1xt1 1.68225e-17
Cw37 TE_B__label4xt2 VNB 1.14465e-16
Cw38 TE_B__label4xt2 VPB__label6xt1 3.4785e-17
Cw39 TE_B__label4xt2 VPB__label6xt2 3.4785e-17
Cw40 TE_B__label4xt2 VPWR__label2xn0 2.32475e-17
Cw41 TE_B__label4xt2 VPWR__label2xt0 2.32475e-17
Cw42 TE_B__label4xt2 Z__label3xt1 1.512e-17
Cw43 TE_B__label4xt2 enable__a_445_47n0 1.3215e-17
Cw44 TE_B__label4xt2 enable__a_445_47t1 1.3215e-17
Cw45 TE_B__label4xt2 pull_up_0__a_149_297t0 2.4e-18
Cw46 VGND__label1xn0 VNB 4.47675e-16
Cw47 VGND__label1xn0 VPB__label6xt1 1.6005e-17
Cw48 VGND__label1xn0 VPWR__label2xn0 3.0825e-17
Cw49 VGND__label1xn0 Z__label3xt0 6.209e-17
Cw50 VGND__label1xn0 Z__label3xt1 3.1045e-17
Cw51 VGND__label1xn0 enable__a_445_47n0 1.01655e-16
Cw52 VGND__label1xn0 pull_down_0__a_661_47t0 8.4375e-18
Cw53 VGND__label1xn0 pull_up_0__a_149_297t0 1.4775e-18
Cw54 VGND__label1xt1 VNB 1.49225e-16
Cw55 VGND__label1xt1 VPB__label6xt2 5.335e-18
Cw56 VGND__label1xt1 VPWR__label2xt0 1.0275e-17
Cw57 VGND__label1xt1 Z__label3xt1 3.1045e-17
Cw58 VGND__label1xt1 enable__a_445_47t1 3.3885e-17
Cw59 VGND__label1xt1 pull_down_0__a_661_47t0 2.8125e-18
Cw60 VGND__label1xt1 pull_up_0__a_149_297t0 4.925e-19
Cw61 VNB VPB__label6xt1 7.19363e-16
Cw62 VNB VPB__label6xt2 2.39788e-16
Cw63 VNB VPWR__label2xn0 3.47692e-16
Cw64 VNB VPWR__label2xt0 1.15898e-16
Cw65 VNB Z__label3xt0 6.269e-17
Cw66 VNB Z__label3xt1 6.269e-17
Cw67 VNB enable__a_445_47n0 1.04482e-16
Cw68 VNB enable__a_445_47t1 3.48275e-17
Cw69 VPB__label6xt1 VPWR__label2xn0 1.4388e-16
Cw70 VPB__label6xt1 Z__label3xt0 3.5305e-17
Cw71 VPB__label6xt1 Z__label3xt1 1.76525e-17
Cw72 VPB__label6xt1 enable__a_445_47n0 5.66775e-17
Cw73 VPB__label6xt2 VPWR__label2xt0 4.796e-17
Cw74 VPB__label6xt2 Z__label3xt1 1.76525e-17
Cw75 VPB__label6xt2 enable__a_445_47t1 1.88925e-17
Cw76 VPWR__label2xn0 Z__label3xt0 2.02445e-16
Cw77 VPWR__label2xn0 Z__label3xt1 1.01223e-16
Cw78 VPWR__label2xn0 enable__a_445_47n0 5.8425e-17
Cw79 VPWR__label2xn0 pull_up_0__a_149_297t0 1.21725e-17
Cw80 VPWR__label2xt0 Z__label3xt1 1.01223e-16
Cw81 VPWR__label2xt0 enable__a_445_47t1 1.9475e-17
Cw82 VPWR__label2xt0 pull_up_0__a_149_297t0 4.0575e-18
Cw83 Z__label3xt0 enable__a_445_47n0 2.129e-17
Cw84 Z__label3xt0 pull_down_0__a_661_47t0 3.155e-18
Cw85 Z__label3xt0 pull_up_0__a_149_297t0 3.965e-18
Cw86 Z__label3xt1 enable__a_445_47n0 1.0645e-17
Cw87 Z__label3xt1 enable__a_445_47t1 1.0645e-17
Cw88 Z__label3xt1 pull_down_0__a_661_47t0 3.155e-18
Cw89 Z__label3xt1 pull_up_0__a_149_297t0 3.965e-18
.ends ub_einvn_far_1
