*SPEF "IEEE 1481-1998"
*DESIGN "m2_2000_ub_einvn_far_1_x1"
*DATE ""
*VENDOR "umbrellabus"
*PROGRAM "umbrellabus reduce"
*VERSION "025C"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "TEMPERATURE 25"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET bus 182.994
*DRIVER d1:Z
*CELL ub_einvn_far_1
*C2_R1_C1 33.1997 1187.68 149.794
*LOADS
*RC r:A 0.222461 *Q 2 -5.55238 -36.2694 *K 2 7.09427 -10.072
*END
