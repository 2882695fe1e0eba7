* hand deck: sg13g2_IOPadOut4mA c2p to pad at typ_1p2V_3p3V_25C, 0.02 ns, 0.5 pF
* ---------------------------------------------------------------------------
* out4ma_hand.sp  Both edges of the c2p to pad arc, written out by hand
* ---------------------------------------------------------------------------

* The test fills in the header and netlist paths. The 10/90 slew of 20 ps
* is a full ramp of 25 ps; delays are taken at 0.6 V on c2p and 1.65 V on
* the pad, half of vdd and of iovdd.

.include @HEADER@
.include @NETLIST@

vvdd   vdd   0 1.2
viovdd iovdd 0 3.3

vc2p c2p 0 pwl(0 0 1n 0 1.025n 1.2 16n 1.2 16.025n 0)

xpad 0 vdd 0 iovdd c2p pad sg13g2_IOPadOut4mA
cpad pad 0 0.5p

.tran 1p 31.0013n 0 5p

.meas tran hand_rise trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1
.meas tran hand_fall trig v(c2p) val=0.6 fall=1 targ v(pad) val=1.65 fall=1

.end
