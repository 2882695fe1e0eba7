*SPEF "IEEE 1481-1998"
*DESIGN "strandpi_stages"
*DATE "0"
*VENDOR "strand-pi"
*PROGRAM "strand-pi"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET s0_net 0

*CONN
*I s0_drv:X O *D sg13g2_buf_4
*I s0_ff:D I *D sg13g2_dfrbp_1
*I s0_pad0:c2p I *D sg13g2_IOPadOut4mA

*RES
1 s0_drv:X s0_ff:D 0
2 s0_drv:X s0_pad0:c2p 0
*END

*D_NET s1_net 0

*CONN
*I s1_drv:X O *D sg13g2_buf_1
*I s1_ff:D I *D sg13g2_dfrbp_1
*I s1_buf:A I *D sg13g2_buf_8

*RES
1 s1_drv:X s1_ff:D 0
2 s1_drv:X s1_buf:A 0
*END
