*SPEF "IEEE 1481-1998"
*DESIGN "m1_200_ub_einvn_close_1_x1"
*DATE ""
*VENDOR "umbrellabus"
*PROGRAM "umbrellabus straps"
*VERSION "nominal"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "TEMPERATURE MAGIC_NOMINAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET bus 22.4996
*CONN
*I d1:Z O *D ub_einvn_close_1
*I r:A I *D sky130_fd_sc_hd__buf_1
*N bus:1 *C 103.025 3.530
*CAP
1 bus:1 12.228
2 d1:Z 5.48864
3 r:A 4.78298
*RES
1 bus:1 r:A 109.668
2 d1:Z bus:1 99.3513
*END

*D_NET A1 0
*CONN
*P A1 I
*I d1:A I *D ub_einvn_close_1
*CAP
*RES
1 A1 d1:A 0
*END

*D_NET TE_B1 0
*CONN
*P TE_B1 I
*I d1:TE_B I *D ub_einvn_close_1
*CAP
*RES
1 TE_B1 d1:TE_B 0
*END

*D_NET X 0
*CONN
*P X O
*I r:X O *D sky130_fd_sc_hd__buf_1
*CAP
*RES
1 X r:X 0
*END
