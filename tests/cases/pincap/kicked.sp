* ---------------------------------------------------------------------------
* kicked.sp  c2p capacitors with one plate stepped between edges
* ---------------------------------------------------------------------------
* The far plate of c2 steps up by 0.6 V at 1 ns, in the settling after the
* rise, and returns half the charge c2 took on the rise. At vdd = 1.2 V the
* rise draws 30 + 20 x 0.5 = 40 fF and the fall 30 + 20 = 50 fF, and both
* halves 50 fF.

.subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad
c1    c2p  vss  30f
c2    c2p  kick 20f
vkick kick vss  pwl(0 0 1000p 0 1200p 0.6)
rpad  pad  vss  1e12
.ends sg13g2_IOPadOut4mA
