* hand deck whose output never reaches the level its delay measure waits for
* ---------------------------------------------------------------------------
* never.sp  A step through RC to 1 V, measured at 1.65 V
* ---------------------------------------------------------------------------

vpad pad 0 pwl(0 0 1n 0 1.1n 1)
rp2c pad p2c 1k
cp2c p2c 0 0.1p

.tran 1p 5.00037n 0 1p

.meas tran hand_cell_rise trig v(pad) val=0.5 rise=1 targ v(p2c) val=1.65 rise=1

.end
