*SPEF "IEEE 1481-1998"
*DESIGN "top"
*DATE "0"
*VENDOR "strand-pi test"
*PROGRAM "strand-pi test"
*VERSION "strand-pi test"
*DESIGN_FLOW "strand-pi test"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET n1 0.010
*CONN
*I u1:X O
*I u2:A I
*CAP
1 u1:X 0.002
2 n1:1 0.004
3 u2:A 0.004
*RES
1 u1:X n1:1 0.5
2 n1:1 u2:A 0.5
*END
