* strand-pi test: sg13g2_IOPadInOut16mA pad pin released and pulled to each rail
* ---------------------------------------------------------------------------
* released.sp  Logic of the bidirectional pad with a weak pull
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

vvdd   vdd   0 {vdd}
viovdd iovdd 0 {iovdd}

* c2p_en low releases the pad, high drives c2p onto it
vc2p c2p 0 pwl(0 0 @T1@ 0 @T1R@ {vdd} @T3@ {vdd} @T3R@ 0)
ven  c2p_en 0 pwl(0 0 @T2@ 0 @T2R@ {vdd})

* The pull is 3.52 uS, as in sign-off's logic decks on the kit's Liberty.
* It holds the released pad at 0 V through the operating point, then pulls it
* up, then down, and then against the driver in the last two phases.
vup up 0 pwl(0 0 @T0@ 0 @T0R@ {iovdd} @T1@ {iovdd} @T1R@ 0 @T3@ 0 @T3R@ {iovdd})
bpull pad 0 i=3.52e-6*(v(pad)-v(up))
cload pad 0 2f
cp2c p2c 0 20f

xdut 0 vdd 0 iovdd p2c c2p c2p_en pad sg13g2_IOPadInOut16mA

.tran 100p @STOP@ 0 1n

* levels at the end of each phase
.meas tran pad_released_up   find v(pad) at=@E0@
.meas tran p2c_released_up   find v(p2c) at=@E0@
.meas tran pad_released_down find v(pad) at=@E1@
.meas tran p2c_released_down find v(p2c) at=@E1@
.meas tran pad_driven_high   find v(pad) at=@E2@
.meas tran p2c_driven_high   find v(p2c) at=@E2@
.meas tran pad_driven_low    find v(pad) at=@E3@
.meas tran p2c_driven_low    find v(p2c) at=@E3@

.end
