*SPEF "IEEE 1481-1998"
*DESIGN "path_chain"
*DATE ""
*VENDOR "pavtfit"
*PROGRAM "pavtfit paths"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
a1 I
a2 I
b1 I
b2 I
c1 I
c2 I
out O

*D_NET n1 1
*CONN
*I n1_gate:Y O
*I n2_gate:A I
*CAP
1 n1_gate:Y 1
*RES
1 n1_gate:Y n2_gate:A 0
*END

*D_NET n2 1
*CONN
*I n2_gate:Y O
*I n3_gate:A1 I
*CAP
1 n2_gate:Y 1
*RES
1 n2_gate:Y n3_gate:A1 0
*END

*D_NET n3 1
*CONN
*I n3_gate:Y O
*I n4_gate:B1 I
*CAP
1 n3_gate:Y 1
*RES
1 n3_gate:Y n4_gate:B1 0
*END

*D_NET n4 1
*CONN
*I n4_gate:Y O
*I n5_gate:A I
*CAP
1 n4_gate:Y 1
*RES
1 n4_gate:Y n5_gate:A 0
*END

*D_NET n5 1
*CONN
*I n5_gate:Y O
*I n6_gate:A I
*CAP
1 n5_gate:Y 1
*RES
1 n5_gate:Y n6_gate:A 0
*END

*D_NET n6 1
*CONN
*I n6_gate:Y O
*I out_gate:A I
*CAP
1 n6_gate:Y 1
*RES
1 n6_gate:Y out_gate:A 0
*END

*D_NET out 1
*CONN
*P out O
*I out_gate:Y O
*CAP
1 out_gate:Y 1
*RES
1 out_gate:Y out 0
*END
