# ---------------------------------------------------------------------------
# driver_backwards.tcl  buf_4 named as driving from X to A
# ---------------------------------------------------------------------------

net      driver_backwards
pad      {cell sg13g2_IOPadOut4mA pin c2p load_pf 0.5}
driver   {instance drv cell sg13g2_buf_4 input X output A}
lengths  {20 5000}

pieces {
    {from drv:A to pad0:c2p layer Metal3 width 0.20 length L}
}

sinks {
    {instance pad0 cell sg13g2_IOPadOut4mA pin c2p}
}
