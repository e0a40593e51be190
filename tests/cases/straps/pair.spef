*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE ""
*VENDOR "umbrellabus"
*PROGRAM "hand written"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "TEMPERATURE MAGIC_NOMINAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET bus 3
*CONN
*I u1:X O *D sky130_fd_sc_hd__buf_1
*I u2:A I *D sky130_fd_sc_hd__buf_1
*N bus:1 *C 5.000 1.000
*CAP
1 u1:X 1
2 bus:1 1
3 u2:A 1
*RES
1 u1:X bus:1 50
2 bus:1 u2:A 50
*END

*D_NET A 0
*CONN
*P A I
*I u1:A I *D sky130_fd_sc_hd__buf_1
*CAP
*RES
1 A u1:A 0
*END

*D_NET X 0
*CONN
*P X O
*I u2:X O *D sky130_fd_sc_hd__buf_1
*CAP
*RES
1 X u2:X 0
*END
