* sg13g2_IOPadInOut16mA without its c2p_en port
* ---------------------------------------------------------------------------
* no_c2p_en.sp  Pad subcircuit line that lacks a pin
* ---------------------------------------------------------------------------

.subckt sg13g2_IOPadInOut16mA vss vdd iovss iovdd p2c c2p
+ pad
rpad pad iovss 1e6
.ends sg13g2_IOPadInOut16mA
