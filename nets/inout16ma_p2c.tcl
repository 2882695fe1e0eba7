# ---------------------------------------------------------------------------
# inout16ma_p2c.tcl  sg13g2_IOPadInOut16mA p2c to a flip-flop and a buffer
# ---------------------------------------------------------------------------
# The pad's p2c pin sits on Metal3 at the pad edge, and the trunk runs on
# Metal3 at its 0.20 um minimum width to the flip-flop. The buffer branch
# leaves 10 um from the pad, so L is the pad-to-flip-flop length. The pad
# pin is driven by the input ramp, with c2p_en and c2p held low so the
# pad's own driver is off.

net      inout16ma_p2c
pad      {cell sg13g2_IOPadInOut16mA pin p2c}
driver   {instance pad0 cell sg13g2_IOPadInOut16mA input pad output p2c}
lengths  {20 5000}

pieces {
    {from pad0:p2c to tap      layer Metal3 width 0.20 length 10}
    {from tap      to ff_m3    layer Metal3 width 0.20 length L-10}
    {from ff_m3    to ff_m2    via Via2 cuts 2}
    {from ff_m2    to ff:D     via Via1 cuts 2}
    {from tap      to buf_m3   layer Metal3 width 0.20 length 50}
    {from buf_m3   to buf_m2   via Via2 cuts 2}
    {from buf_m2   to buf:A    via Via1 cuts 2}
}

sinks {
    {instance ff  cell sg13g2_dfrbp_1 pin D}
    {instance buf cell sg13g2_buf_1   pin A}
}
