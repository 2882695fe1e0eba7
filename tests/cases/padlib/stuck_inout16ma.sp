* sg13g2_IOPadInOut16mA stand-in whose driver never turns off
* ---------------------------------------------------------------------------
* stuck_inout16ma.sp  Three-state pad that stays driven
* ---------------------------------------------------------------------------

* The driver is enabled by a latch that follows c2p_en up and never down,
* so the pad follows c2p through 40 ohm from the first enable edge on and
* stays driven after the disable edge. p2c is the pad scaled to vdd.
.subckt sg13g2_IOPadInOut16mA vss vdd iovss iovdd p2c c2p c2p_en pad
blatch vss latched i=1e-2*max(v(c2p_en,vss)-v(latched,vss),0)
clatch latched vss 1p
rleak  latched vss 1e12
bdrive pad iovss i=(v(latched,vss)/v(vdd,vss))*(v(pad,iovss)-v(iovdd,iovss)*v(c2p,vss)/v(vdd,vss))/40
cpin   pad iovss 0.2p
bp2c   p2c vss v=v(vdd,vss)*v(pad,iovss)/v(iovdd,iovss)
.ends sg13g2_IOPadInOut16mA
