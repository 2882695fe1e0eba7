* hand deck: sg13g2_IOPadInOut16mA c2p_en to pad enable, typ_1p2V_3p3V_25C, 0.1 ns, 1 pF total on the pad net
* ---------------------------------------------------------------------------
* enable.sp  Both three-state enable edges of the bidirectional pad
* ---------------------------------------------------------------------------

* The test fills in the header and netlist paths and the pad load, the
* 1 pF index less the pad pin's own capacitance from the Liberty. Two pads share the
* c2p_en ramp: xhigh with c2p high and its pad pulled to 0 V, xlow with
* c2p low and its pad pulled to 3.3 V. Each pull is 4 kohm (0.25 mS) and
* switches off at the start of the ramp, so each driver sees its load
* alone. Both pads start from the operating point, because a pad that the
* driver left and the pull holds settles with a time constant of 4.7 ns.
* The 10/90 slew of 0.1 ns is a full ramp of 125 ps on c2p_en. Delays run
* from 0.6 V on c2p_en to 1.65 V on the pad, slews from 0.33 V to 2.97 V.

.include @HEADER@
.include @NETLIST@

vvdd   vdd   0 1.2
viovdd iovdd 0 3.3

vc2p_en c2p_en 0 pwl(0 0 1n 0 1.125n 1.2)

* pad rising
xhigh 0 vdd 0 iovdd p2c_high vdd c2p_en pad_high sg13g2_IOPadInOut16mA
cpad_high pad_high 0 @PAD_LOAD@
cp2c_high p2c_high 0 0.02p
spull_high pad_high pulled_high pullon 0 pullswitch
rpull_high pulled_high 0 4k

* pad falling
xlow 0 vdd 0 iovdd p2c_low 0 c2p_en pad_low sg13g2_IOPadInOut16mA
cpad_low pad_low 0 @PAD_LOAD@
cp2c_low p2c_low 0 0.02p
spull_low pad_low pulled_low pullon 0 pullswitch
rpull_low pulled_low iovdd 4k

* both pulls off from 1 ns
vpullon pullon 0 pwl(0 1 1n 1 1.001n 0)
.model pullswitch sw vt=0.5 vh=0 ron=1m roff=1e15

.tran 1p 7.00074n 0 2p

* delays and slews
.meas tran hand_cell_rise       trig v(c2p_en) val=0.6 rise=1 targ v(pad_high) val=1.65 rise=1
.meas tran hand_rise_transition trig v(pad_high) val=0.33 rise=1 targ v(pad_high) val=2.97 rise=1
.meas tran hand_cell_fall       trig v(c2p_en) val=0.6 rise=1 targ v(pad_low) val=1.65 fall=1
.meas tran hand_fall_transition trig v(pad_low) val=2.97 fall=1 targ v(pad_low) val=0.33 fall=1

* each pad at its rail before the edge and at the end
.meas tran hand_high_before find v(pad_high) at=1n
.meas tran hand_high_end    find v(pad_high) at=7n
.meas tran hand_low_before  find v(pad_low) at=1n
.meas tran hand_low_end     find v(pad_low) at=7n

.end
