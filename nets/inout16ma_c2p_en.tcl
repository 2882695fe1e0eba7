# ---------------------------------------------------------------------------
# inout16ma_c2p_en.tcl  buf_4 to sg13g2_IOPadInOut16mA c2p_en
# ---------------------------------------------------------------------------
# The trunk runs on Metal3 at its 0.20 um minimum width, with no side branch.
# c2p is held low. The net is judged up to the c2p_en pin; the three-state
# arcs from there to the pad pin are the pad Liberty's.

net      inout16ma_c2p_en
pad      {cell sg13g2_IOPadInOut16mA pin c2p_en load_pf 0.5}
driver   {instance drv cell sg13g2_buf_4 input A output X}
lengths  {20 5000}

pieces {
    {from drv:X   to drv_m2      via Via1 cuts 2}
    {from drv_m2  to drv_m3      via Via2 cuts 2}
    {from drv_m3  to pad0:c2p_en layer Metal3 width 0.20 length L}
}

sinks {
    {instance pad0 cell sg13g2_IOPadInOut16mA pin c2p_en}
}
