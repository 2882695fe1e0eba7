* sg13g2_IOPadOut4mA with a garbled subcircuit line
* ---------------------------------------------------------------------------
* garbled.sp  Pad subcircuit line with an unreadable port
* ---------------------------------------------------------------------------

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p (pad
rpad pad iovss 1e6
.ends sg13g2_IOPadOut4mA
