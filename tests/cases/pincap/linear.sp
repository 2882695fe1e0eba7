* ---------------------------------------------------------------------------
* linear.sp  Linear capacitors on the pad input pins
* ---------------------------------------------------------------------------
* Each input pin carries one capacitor of its own value. The 1 Tohm
* resistors give the load nodes a path to vss at the operating point and
* leak below 1e-5 fF on a 3.3 V pad pin.

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad
cc2p  c2p vss 40f
rpad  pad vss 1e12
.ends sg13g2_IOPadOut4mA

.subckt sg13g2_IOPadOut30mA vss vdd iovss iovdd c2p pad
cc2p  c2p vss 25f
rpad  pad vss 1e12
.ends sg13g2_IOPadOut30mA

.subckt sg13g2_IOPadInOut16mA vss vdd iovss iovdd p2c c2p c2p_en pad
cc2p    c2p    vss 30f
cc2p_en c2p_en vss 12f
cpad    pad    vss 180f
rp2c    p2c    vss 1e12
rpad    pad    vss 1e12
.ends sg13g2_IOPadInOut16mA

.subckt sg13g2_IOPadIn vss vdd iovss iovdd p2c pad
cpad  pad vss 110f
rp2c  p2c vss 1e12
.ends sg13g2_IOPadIn
