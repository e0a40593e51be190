*SPEF "IEEE 1481-1998"
*DESIGN "m2_2000_ub_einvn_far_1_x8"
*DATE ""
*VENDOR "umbrellabus"
*PROGRAM "umbrellabus view"
*VERSION "025C"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "TEMPERATURE 25"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET bus 202.259
*CONN
*I d1:Z O *D ub_einvn_far_1
*I r:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 bus:22 5.68779
2 bus:12 5.70081
3 bus:27 5.68779
4 bus:32 5.72745
5 bus:37 5.7027
6 bus:17 5.68779
7 bus:7 5.73743
8 bus:28 5.45149
9 bus:29 5.45149
10 bus:30 5.45149
11 bus:23 5.45149
12 bus:24 5.45149
13 bus:25 5.45149
14 bus:18 5.45149
15 bus:19 5.45149
16 bus:20 5.45149
17 bus:15 5.45149
18 bus:14 5.45149
19 bus:13 5.45149
20 bus:10 5.47752
21 bus:9 5.47752
22 bus:8 5.47752
23 bus:16 0.236301
24 bus:5 5.52415
25 bus:4 5.52415
26 bus:3 5.52415
27 bus:1 2.82461
28 bus:2 0.0625333
29 bus:6 0.236596
30 bus:11 0.236301
31 bus:26 0.236301
32 bus:31 0.236301
33 bus:36 0.237199
34 bus:41 0.101956
35 bus:42 2.80206
36 bus:40 5.40021
37 bus:39 5.40021
38 bus:38 5.40021
39 bus:21 0.236301
40 bus:33 5.5308
41 bus:34 5.5308
42 bus:35 5.5308
43 bus:44 3.38074
44 bus:45 3.38074
45 bus:46 3.38074
46 bus:47 3.38074
47 bus:48 3.38074
48 bus:49 3.38074
49 bus:50 3.38074
*RES
1 bus:7 bus:5 76.2045
2 bus:5 bus:4 76.2045
3 bus:4 bus:3 76.2045
4 bus:3 bus:1 76.2045
5 bus:1 bus:2 1.72527
6 bus:2 d1:Z 4.48774
7 bus:7 bus:6 1.68777
8 bus:6 bus:44 4.39021
9 bus:12 bus:11 1.68777
10 bus:11 bus:45 4.39021
11 bus:48 bus:26 4.39021
12 bus:26 bus:27 1.68777
13 bus:49 bus:31 4.39021
14 bus:31 bus:32 1.68777
15 bus:50 bus:36 4.39021
16 bus:36 bus:37 1.68777
17 r:A bus:41 13.7728
18 bus:41 bus:42 2.87964
19 bus:42 bus:40 76.2616
20 bus:40 bus:39 76.2616
21 bus:39 bus:38 76.2616
22 bus:38 bus:37 76.2616
23 bus:47 bus:21 4.39021
24 bus:21 bus:22 1.68777
25 bus:32 bus:33 76.2472
26 bus:33 bus:34 76.2472
27 bus:34 bus:35 76.2472
28 bus:35 bus:37 76.2472
29 bus:27 bus:28 76.2472
30 bus:28 bus:29 76.2472
31 bus:29 bus:30 76.2472
32 bus:30 bus:32 76.2472
33 bus:22 bus:23 76.2472
34 bus:23 bus:24 76.2472
35 bus:24 bus:25 76.2472
36 bus:25 bus:27 76.2472
37 bus:17 bus:18 76.2472
38 bus:18 bus:19 76.2472
39 bus:19 bus:20 76.2472
40 bus:20 bus:22 76.2472
41 bus:17 bus:15 76.2472
42 bus:15 bus:14 76.2472
43 bus:14 bus:13 76.2472
44 bus:13 bus:12 76.2472
45 bus:12 bus:10 76.2472
46 bus:10 bus:9 76.2472
47 bus:9 bus:8 76.2472
48 bus:8 bus:7 76.2472
49 bus:46 bus:16 4.39021
50 bus:16 bus:17 1.68777
*END
