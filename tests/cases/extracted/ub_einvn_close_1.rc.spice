* written by signoff extract signoff/umbrellabus.toml from the layout of umbrellabus draw, with parasitics = "rc"
* ub_einvn_close_1, extracted by Magic
.subckt ub_einvn_close_1 A TE_B VGND VNB VPB VPWR Z
X0 enable__a_419_47t0 TE_B__label4xt0 VGND__label1xt0 VNB__label5xt2 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 pull_down_0 A__label0xt0 VGND__label1xt1 VNB__label5xt1 sky130_fd_pr__nfet_01v8 ad=0.08125 pd=0.9 as=0.17225 ps=1.83 w=0.65 l=0.15
X2 enable__a_419_47t1 TE_B__label4xt1 VPWR__label2xt1 VPB__label6xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X3 Z__label3xt0 TE_B__label4xt2 pull_up_0 VPB__label6xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.125 ps=1.25 w=1 l=0.15
X4 Z__label3xt1 enable pull_down_0__a_609_47t0 VNB__label5xt0 sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.08125 ps=0.9 w=0.65 l=0.15
X5 pull_up_0__a_149_297t0 A__label0xt1 VPWR__label2xt0 VPB__label6xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.15
Rw0 VGND__label1xn0 VGND__label1xt0 264.099
Rw1 VGND__label1xn0 VGND__label1xt1 172.278
Rw2 VGND VGND__label1xn0 0.380224
Rw3 Z Z__label3xt0 372.539
Rw4 Z Z__label3xt1 225.463
Rw5 VPWR__label2xn0 VPWR__label2xt1 384.565
Rw6 VPWR__label2xn0 VPWR__label2xn1 22.1358
Rw7 VPWR__label2xn1 VPWR__label2xt0 272.545
Rw8 VPWR VPWR__label2xn0 27.5799
Rw9 VPWR VPWR__label2xn1 0.294952
Rw10 TE_B__label4xn1 TE_B__label4xt2 300.803
Rw11 TE_B__label4xn0 TE_B__label4xt1 279.56
Rw12 TE_B__label4xn0 TE_B__label4xt0 186.374
Rw13 TE_B__label4xn0 TE_B__label4xn1 70.7464
Rw14 TE_B TE_B__label4xn1 66.6441
Rw15 A A__label0xt1 575.085
Rw16 A A__label0xt0 505.546
Rw17 VPB__label6xt1 VPB__label6xt2 562.306
Rw18 VPB VPB__label6xt0 396.574
Rw19 VPB__label6xt0 VPB__label6xt1 236.761
Rw20 VNB VNB__label5xt2 5752.75
Rw21 VNB__label5xt1 VNB__label5xt2 2705.5
Rw22 VNB__label5xt0 VNB__label5xt1 1139.16
Rw23 pull_down_0 pull_down_0__a_609_47t0 46.1543
Rw24 enable__a_419_47n0 enable__a_419_47t0 270.93
Rw25 enable__a_419_47n0 enable__a_419_47t1 695.859
Rw26 enable enable__a_419_47n0 441.45
Rw27 pull_up_0 pull_up_0__a_149_297t0 49.2505
Cw0 A__label0xt0 TE_B__label4xn0 2.86575e-17
Cw1 A__label0xt0 TE_B__label4xn1 2.86575e-17
Cw2 A__label0xt0 VGND__label1xn0 1.1355e-16
Cw3 A__label0xt0 VNB 1.42975e-16
Cw4 A__label0xt0 VPB__label6xt0 3.4565e-17
Cw5 A__label0xt0 VPB__label6xt2 3.4565e-17
Cw6 A__label0xt0 VPWR__label2xn0 1.77575e-17
Cw7 A__label0xt0 VPWR__label2xn1 1.77575e-17
Cw8 A__label0xt0 Z__label3xt0 8.883e-17
Cw9 A__label0xt0 enable__a_419_47n0 7.4625e-17
Cw10 A__label0xt0 pull_up_0__a_149_297t0 1.85e-18
Cw11 A__label0xt1 TE_B__label4xt0 2.86575e-17
Cw12 A__label0xt1 TE_B__label4xt2 2.86575e-17
Cw13 A__label0xt1 VGND__label1xn0 5.6775e-17
Cw14 A__label0xt1 VGND__label1xt1 5.6775e-17
Cw15 A__label0xt1 VNB 1.42975e-16
Cw16 A__label0xt1 VPB__label6xt2 6.913e-17
Cw17 A__label0xt1 VPWR__label2xn1 1.77575e-17
Cw18 A__label0xt1 VPWR__label2xt0 1.77575e-17
Cw19 A__label0xt1 Z__label3xt1 8.883e-17
Cw20 A__label0xt1 enable__a_419_47n0 3.73125e-17
Cw21 A__label0xt1 enable__a_419_47t1 3.73125e-17
Cw22 A__label0xt1 pull_up_0__a_149_297t0 1.85e-18
Cw23 TE_B__label4xn0 VGND__label1xn0 1.237e-17
Cw24 TE_B__label4xn0 VNB 5.0535e-17
Cw25 TE_B__label4xn0 VPB__label6xt0 3.393e-17
Cw26 TE_B__label4xn0 VPWR__label2xn0 1.42625e-17
Cw27 TE_B__label4xn0 Z__label3xt0 9.6625e-18
Cw28 TE_B__label4xn0 enable__a_419_47n0 1.06925e-17
Cw29 TE_B__label4xn1 VGND__label1xn0 1.237e-17
Cw30 TE_B__label4xn1 VNB 5.0535e-17
Cw31 TE_B__label4xn1 VPB__label6xt2 3.393e-17
Cw32 TE_B__label4xn1 VPWR__label2xn1 1.42625e-17
Cw33 TE_B__label4xn1 Z__label3xt0 9.6625e-18
Cw34 TE_B__label4xn1 enable__a_419_47n0 1.06925e-17
Cw35 TE_B__label4xt0 VGND__label1xn0 1.237e-17
Cw36 TE_B__label4xt0 VNB 5.0535e-17
Cw37 TE_B__label4xt0 VPB__label6xt2 3.393e-17
Cw38 TE_B__label4xt0 VPWR__label2xn1 1.42625e-17
Cw39 TE_B__label4xt0 Z__label3xt1 9.6625e-18
Cw40 TE_B__label4xt0 enable__a_419_47n0 1.06925e-17
Cw41 TE_B__label4xt2 VGND__label1xt1 1.237e-17
Cw42 TE_B__label4xt2 VNB 5.0535e-17
Cw43 TE_B__label4xt2 VPB__label6xt2 3.393e-17
Cw44 TE_B__label4xt2 VPWR__label2xt0 1.42625e-17
Cw45 TE_B__label4xt2 Z__label3xt1 9.6625e-18
Cw46 TE_B__label4xt2 enable__a_419_47t1 1.06925e-17
Cw47 VGND__label1xn0 VNB 4.03725e-16
Cw48 VGND__label1xn0 VPB__label6xt0 5.1425e-18
Cw49 VGND__label1xn0 VPB__label6xt2 1.0285e-17
Cw50 VGND__label1xn0 VPWR__label2xn0 6.565e-18
Cw51 VGND__label1xn0 VPWR__label2xn1 1.313e-17
Cw52 VGND__label1xn0 Z__label3xt0 4.454e-17
Cw53 VGND__label1xn0 Z__label3xt1 2.227e-17
Cw54 VGND__label1xn0 enable__a_419_47n0 1.11653e-16
Cw55 VGND__label1xn0 pull_down_0__a_609_47t0 8.4375e-18
Cw56 VGND__label1xn0 pull_up_0__a_149_297t0 1.125e-18
Cw57 VGND__label1xt1 VNB 1.34575e-16
Cw58 VGND__label1xt1 VPB__label6xt2 5.1425e-18
Cw59 VGND__label1xt1 VPWR__label2xt0 6.565e-18
Cw60 VGND__label1xt1 Z__label3xt1 2.227e-17
Cw61 VGND__label1xt1 enable__a_419_47t1 3.72175e-17
Cw62 VGND__label1xt1 pull_down_0__a_609_47t0 2.8125e-18
Cw63 VGND__label1xt1 pull_up_0__a_149_297t0 3.75e-19
Cw64 VNB VPB__label6xt0 2.17638e-16
Cw65 VNB VPB__label6xt2 6.52913e-16
Cw66 VNB VPWR__label2xn0 1.07235e-16
Cw67 VNB VPWR__label2xn1 2.1447e-16
Cw68 VNB VPWR__label2xt0 1.07235e-16
Cw69 VNB Z__label3xt0 5.4855e-17
Cw70 VNB Z__label3xt1 5.4855e-17
Cw71 VNB enable__a_419_47n0 1.16768e-16
Cw72 VNB enable__a_419_47t1 3.89225e-17
Cw73 VPB__label6xt0 VPWR__label2xn0 4.37525e-17
Cw74 VPB__label6xt0 Z__label3xt0 1.50975e-17
Cw75 VPB__label6xt0 enable__a_419_47n0 1.94375e-17
Cw76 VPB__label6xt2 VPWR__label2xn1 8.7505e-17
Cw77 VPB__label6xt2 VPWR__label2xt0 4.37525e-17
Cw78 VPB__label6xt2 Z__label3xt0 1.50975e-17
Cw79 VPB__label6xt2 Z__label3xt1 3.0195e-17
Cw80 VPB__label6xt2 enable__a_419_47n0 3.8875e-17
Cw81 VPB__label6xt2 enable__a_419_47t1 1.94375e-17
Cw82 VPWR__label2xn0 Z__label3xt0 8.73625e-17
Cw83 VPWR__label2xn0 enable__a_419_47n0 2.094e-17
Cw84 VPWR__label2xn0 pull_up_0__a_149_297t0 4.06e-18
Cw85 VPWR__label2xn1 Z__label3xt0 8.73625e-17
Cw86 VPWR__label2xn1 Z__label3xt1 8.73625e-17
Cw87 VPWR__label2xn1 enable__a_419_47n0 4.188e-17
Cw88 VPWR__label2xn1 pull_up_0__a_149_297t0 8.12e-18
Cw89 VPWR__label2xt0 Z__label3xt1 8.73625e-17
Cw90 VPWR__label2xt0 enable__a_419_47t1 2.094e-17
Cw91 VPWR__label2xt0 pull_up_0__a_149_297t0 4.06e-18
Cw92 Z__label3xt0 enable__a_419_47n0 4.7e-17
Cw93 Z__label3xt0 pull_down_0__a_609_47t0 4.01e-18
Cw94 Z__label3xt0 pull_up_0__a_149_297t0 4.01e-18
Cw95 Z__label3xt1 enable__a_419_47n0 2.35e-17
Cw96 Z__label3xt1 enable__a_419_47t1 2.35e-17
Cw97 Z__label3xt1 pull_down_0__a_609_47t0 4.01e-18
Cw98 Z__label3xt1 pull_up_0__a_149_297t0 4.01e-18
Cw99 enable__a_419_47n0 pull_down_0__a_609_47t0 2.865e-18
Cw100 enable__a_419_47t1 pull_down_0__a_609_47t0 9.55e-19
.ends ub_einvn_close_1
