* ---------------------------------------------------------------------------
* no_c2p_en.sp  Bidirectional pad without its enable port
* ---------------------------------------------------------------------------

.subckt sg13g2_IOPadInOut16mA vss vdd iovss iovdd p2c c2p pad
cc2p  c2p vss 30f
rp2c  p2c vss 1e12
rpad  pad vss 1e12
.ends sg13g2_IOPadInOut16mA
