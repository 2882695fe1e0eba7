* ---------------------------------------------------------------------------
* garbled.sp  Output pad whose subcircuit never ends
* ---------------------------------------------------------------------------

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad
cc2p  c2p vss 40f
.subckt sg13g2_IOPadOut30mA vss vdd iovss iovdd c2p pad
.ends sg13g2_IOPadOut30mA
