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

*D_NET s0_net 33

*CONN
*I s0_drv:X O *D sg13g2_buf_4
*I s0_ff:D I *D sg13g2_dfrbp_1
*I s0_pad0:c2p I *D sg13g2_IOPadOut4mA

*CAP
1 s0_drv:X 8
2 s0_net:1 25

*RES
1 s0_drv:X s0_net:1 150
2 s0_net:1 s0_ff:D 40
3 s0_net:1 s0_pad0:c2p 260
*END

*D_NET s1_net 9

*CONN
*I s1_drv:X O *D sg13g2_buf_1
*I s1_ff:D I *D sg13g2_dfrbp_1
*I s1_buf:A I *D sg13g2_buf_8

*CAP
1 s1_drv:X 3
2 s1_net:1 6

*RES
1 s1_drv:X s1_net:1 80
2 s1_net:1 s1_ff:D 20
3 s1_net:1 s1_buf:A 35
*END
