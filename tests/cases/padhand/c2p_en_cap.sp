* hand deck: sg13g2_IOPadInOut16mA c2p_en capacitance, typ_1p2V_3p3V_25C
* ---------------------------------------------------------------------------
* c2p_en_cap.sp  Charge drawn by c2p_en on each edge
* ---------------------------------------------------------------------------

* The test fills in the header and netlist paths. c2p is tied to vss, the
* pad carries 0.5 pF and p2c 0.02 pF. c2p_en ramps from 0 to 1.2 V in
* 100 ps at 1 ns and back at 5 ns. The current drawn from its source is
* integrated on a 1 fF capacitor, so v(charge) is in fC. The operating
* point leaves an offset of about 22 fC on it, so only differences are used.

.include @HEADER@
.include @NETLIST@

vvdd   vdd   0 1.2
viovdd iovdd 0 3.3

vc2p_en c2p_en 0 pwl(0 0 1n 0 1.1n 1.2 5n 1.2 5.1n 0)

xpad 0 vdd 0 iovdd p2c 0 c2p_en pad sg13g2_IOPadInOut16mA
cpad pad 0 0.5p
cp2c p2c 0 0.02p

* integrator of the charge into c2p_en
fcharge charge 0 vc2p_en 1
ccharge charge 0 1f
rcharge charge 0 1e18
.ic v(charge)=0

.tran 1p 9.00074n 0 2p

* charge before each edge and at the end, fC
.meas tran hand_q_before_rise find v(charge) at=0.9n
.meas tran hand_q_before_fall find v(charge) at=5n
.meas tran hand_q_end         find v(charge) at=9n

.end
