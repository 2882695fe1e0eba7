# ---------------------------------------------------------------------------
# out30ma_c2p.tcl  buf_8 to sg13g2_IOPadOut30mA c2p on Metal3
# ---------------------------------------------------------------------------
# The trunk runs on Metal3 at its 0.20 um minimum width. The flip-flop branch
# leaves 10 um from the driver, so L is the driver-to-pad length.

net      out30ma_c2p
pad      {cell sg13g2_IOPadOut30mA pin c2p load_pf 0.5}
driver   {instance drv cell sg13g2_buf_8 input A output X}
lengths  {20 5000}

pieces {
    {from drv:X   to drv_m2   via Via1 cuts 2}
    {from drv_m2  to drv_m3   via Via2 cuts 2}
    {from drv_m3  to tap      layer Metal3 width 0.20 length 10}
    {from tap     to pad0:c2p layer Metal3 width 0.20 length L-10}
    {from tap     to ff_m3    layer Metal3 width 0.20 length 50}
    {from ff_m3   to ff_m2    via Via2 cuts 2}
    {from ff_m2   to ff:D     via Via1 cuts 2}
}

sinks {
    {instance pad0 cell sg13g2_IOPadOut30mA pin c2p}
    {instance ff   cell sg13g2_dfrbp_1      pin D}
}
