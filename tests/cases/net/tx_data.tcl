# ---------------------------------------------------------------------------
# tx_data.tcl  Transmit net of a chip, following out4ma_c2p
# ---------------------------------------------------------------------------

follows  out4ma_c2p
corner   typ_1p2V_3p3V_25C
net      tx_data
driver   {instance u_tx_buf cell sg13g2_buf_4 input A output X}
pad      {instance u_pad_tx cell sg13g2_IOPadOut4mA pin c2p}

pieces {
    {from u_tx_buf:X to tx_v1      via Via1 cuts 2}
    {from tx_v1      to tx_v2      via Via2 cuts 2}
    {from tx_v2      to tx_tap     layer Metal3 width 0.20 length 10}
    {from tx_tap     to u_pad_tx:c2p layer Metal3 width 0.20 length 802.5}
    {from tx_tap     to reg_m3     layer Metal3 width 0.20 length 50}
    {from reg_m3     to reg_m2     via Via2 cuts 2}
    {from reg_m2     to u_tx_reg:D via Via1 cuts 2}
}

sinks {
    {instance u_pad_tx cell sg13g2_IOPadOut4mA pin c2p}
    {instance u_tx_reg cell sg13g2_dfrbp_1     pin D}
}
