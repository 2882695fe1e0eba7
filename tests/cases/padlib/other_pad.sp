* netlist that holds sg13g2_IOPadOut30mA only
* ---------------------------------------------------------------------------
* other_pad.sp  Pad netlist without the pad asked for
* ---------------------------------------------------------------------------

.subckt sg13g2_IOPadOut30mA vss vdd iovss iovdd c2p pad
rpad pad iovss 1e6
.ends sg13g2_IOPadOut30mA
