# ---------------------------------------------------------------------------
# sink_is_driver.tcl  a branch back to the driver's own input
# ---------------------------------------------------------------------------

net      sink_is_driver
pad      {cell sg13g2_IOPadOut4mA pin c2p load_pf 0.5}
driver   {instance drv cell sg13g2_buf_4 input A output X}
lengths  {20 5000}

pieces {
    {from drv:X to tap      layer Metal3 width 0.20 length 10}
    {from tap   to pad0:c2p layer Metal3 width 0.20 length L-10}
    {from tap   to drv:A    layer Metal3 width 0.20 length 50}
}

sinks {
    {instance pad0 cell sg13g2_IOPadOut4mA pin c2p}
    {instance drv  cell sg13g2_buf_4       pin A}
}
