* hand deck: sg13g2_IOPadInOut16mA c2p_en to pad disable, typ_1p2V_3p3V_25C, 0.1 ns, 1 pF total on the pad net
* ---------------------------------------------------------------------------
* disable.sp  Both three-state disable edges of the bidirectional pad
* ---------------------------------------------------------------------------

* The test fills in the header and netlist paths and the pad load, the
* 1 pF index less the pad pin's own capacitance from the Liberty. Two enabled pads share
* the c2p_en ramp: xhigh drives its pad to 3.3 V from c2p high, xlow to
* 0 V from c2p low. At the start of the ramp a 4 kohm pull (0.25 mS) to
* the far rail switches on at each pad, while its driver still holds it.
* The delay runs from 0.6 V on c2p_en to the pad's 10% move off its rail
* (2.97 V falling, 0.33 V rising), and the slews from 0.33 V to 2.97 V.
* The 10/90 slew of 0.1 ns is a full ramp of 125 ps on c2p_en.

.include @HEADER@
.include @NETLIST@

vvdd   vdd   0 1.2
viovdd iovdd 0 3.3

vc2p_en c2p_en 0 pwl(0 1.2 1n 1.2 1.125n 0)

* pad falling
xhigh 0 vdd 0 iovdd p2c_high vdd c2p_en pad_high sg13g2_IOPadInOut16mA
cpad_high pad_high 0 @PAD_LOAD@
cp2c_high p2c_high 0 0.02p
spull_high pad_high pulled_high pullon 0 pullswitch
rpull_high pulled_high 0 4k

* pad rising
xlow 0 vdd 0 iovdd p2c_low 0 c2p_en pad_low sg13g2_IOPadInOut16mA
cpad_low pad_low 0 @PAD_LOAD@
cp2c_low p2c_low 0 0.02p
spull_low pad_low pulled_low pullon 0 pullswitch
rpull_low pulled_low iovdd 4k

* both pulls on from 1 ns
vpullon pullon 0 pwl(0 0 1n 0 1.001n 1)
.model pullswitch sw vt=0.5 vh=0 ron=1m roff=1e15

.tran 1p 16.00185n 0 5p

* delays and slews
.meas tran hand_cell_fall       trig v(c2p_en) val=0.6 fall=1 targ v(pad_high) val=2.97 fall=1
.meas tran hand_fall_transition trig v(pad_high) val=2.97 fall=1 targ v(pad_high) val=0.33 fall=1
.meas tran hand_cell_rise       trig v(c2p_en) val=0.6 fall=1 targ v(pad_low) val=0.33 rise=1
.meas tran hand_rise_transition trig v(pad_low) val=0.33 rise=1 targ v(pad_low) val=2.97 rise=1

* each pad at its rail before the edge
.meas tran hand_high_before find v(pad_high) at=1n
.meas tran hand_low_before  find v(pad_low) at=1n

.end
