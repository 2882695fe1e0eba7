* hand deck: sg13g2_IOPadInOut16mA c2p to pad, typ_1p2V_3p3V_25C, 0.1 ns, 1 pF total on the pad net
* ---------------------------------------------------------------------------
* drive.sp  Both edges of the bidirectional pad's c2p to pad arc
* ---------------------------------------------------------------------------

* The test fills in the header and netlist paths and the pad load, which
* is the 1 pF index less the pad pin's own capacitance from the Liberty,
* because the index of an arc into a bidirectional pin is the total net
* capacitance. c2p_en is held high. The 10/90 slew of 0.1 ns is a full
* ramp of 125 ps on c2p. Delays run from 0.6 V on c2p to 1.65 V on the
* pad, slews from 0.33 V to 2.97 V.

.include @HEADER@
.include @NETLIST@

vvdd   vdd   0 1.2
viovdd iovdd 0 3.3

vc2p    c2p    0 pwl(0 0 1n 0 1.125n 1.2 9n 1.2 9.125n 0)
vc2p_en c2p_en 0 1.2

xpad 0 vdd 0 iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut16mA
cpad pad 0 @PAD_LOAD@
cp2c p2c 0 0.02p

.tran 1p 17.00185n 0 5p

* delays and slews
.meas tran hand_cell_rise       trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1
.meas tran hand_rise_transition trig v(pad) val=0.33 rise=1 targ v(pad) val=2.97 rise=1
.meas tran hand_cell_fall       trig v(c2p) val=0.6 fall=1 targ v(pad) val=1.65 fall=1
.meas tran hand_fall_transition trig v(pad) val=2.97 fall=1 targ v(pad) val=0.33 fall=1

* the pad at its rail before each edge and at the end
.meas tran hand_before_rise find v(pad) at=1n
.meas tran hand_before_fall find v(pad) at=9n
.meas tran hand_end         find v(pad) at=17n

.end
