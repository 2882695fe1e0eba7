* hand deck: sg13g2_IOPadInOut16mA pad to p2c, driver off, typ_1p2V_3p3V_25C, 0.36 ns, 0.096 pF
* ---------------------------------------------------------------------------
* p2c_off.sp  Pad to p2c with the driver off, both edges
* ---------------------------------------------------------------------------

* The test fills in the header and netlist paths. c2p_en and c2p are tied
* to vss. The 10/90 slew of 0.36 ns on the pad is a full ramp of 0.45 ns
* from 0 to 3.3 V. Delays run from 1.65 V on the pad to 0.6 V on p2c, and
* the p2c slews from 0.12 V to 1.08 V.

.include @HEADER@
.include @NETLIST@

vvdd   vdd   0 1.2
viovdd iovdd 0 3.3

vpad pad 0 pwl(0 0 1n 0 1.45n 3.3 6n 3.3 6.45n 0)

xpad 0 vdd 0 iovdd p2c 0 0 pad sg13g2_IOPadInOut16mA
cp2c p2c 0 0.096p

.tran 1p 12.00074n 0 2p

* delays and slews
.meas tran hand_cell_rise       trig v(pad) val=1.65 rise=1 targ v(p2c) val=0.6  rise=1
.meas tran hand_rise_transition trig v(p2c) val=0.12 rise=1 targ v(p2c) val=1.08 rise=1
.meas tran hand_cell_fall       trig v(pad) val=1.65 fall=1 targ v(p2c) val=0.6  fall=1
.meas tran hand_fall_transition trig v(p2c) val=1.08 fall=1 targ v(p2c) val=0.12 fall=1

* p2c at its rail before each edge and at the end
.meas tran hand_p2c_before_rise find v(p2c) at=1n
.meas tran hand_p2c_before_fall find v(p2c) at=6n
.meas tran hand_p2c_end         find v(p2c) at=12n

.end
