* ---------------------------------------------------------------------------
* extra_port.sp  Output pad with a port the table does not know
* ---------------------------------------------------------------------------

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad ie
cc2p  c2p vss 40f
rpad  pad vss 1e12
.ends sg13g2_IOPadOut4mA
