# ---------------------------------------------------------------------------
# rx_data.tcl  Receive net of a chip, following in_p2c
# ---------------------------------------------------------------------------

follows  in_p2c
corner   typ_1p2V_3p3V_25C
net      rx_data
driver   {instance u_pad_rx cell sg13g2_IOPadIn input pad output p2c}
pad      {instance u_pad_rx cell sg13g2_IOPadIn pin p2c}

pieces {
    {from u_pad_rx:p2c to rx_tap     layer Metal3 width 0.20 length 10}
    {from rx_tap       to reg_m3     layer Metal3 width 0.20 length 90}
    {from reg_m3       to reg_m2     via Via2 cuts 2}
    {from reg_m2       to u_rx_reg:D via Via1 cuts 2}
    {from rx_tap       to buf_m3     layer Metal3 width 0.20 length 50}
    {from buf_m3       to buf_m2     via Via2 cuts 2}
    {from buf_m2       to u_rx_buf:A via Via1 cuts 2}
}

sinks {
    {instance u_rx_reg cell sg13g2_dfrbp_1 pin D}
    {instance u_rx_buf cell sg13g2_buf_1   pin A}
}
