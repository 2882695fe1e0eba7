* strand-pi pin capacitance of @CELL@/@PIN@, @CORNER@
* ---------------------------------------------------------------------------
* pincap.sp  Charge over swing on one input pin
* ---------------------------------------------------------------------------

* models and cells
.include @HEADER@
.include @STDCELL@
.include @NETLIST@

.options delmin=@DELMIN@

* supplies
vvdd   vdd   0 {vdd}
viovdd iovdd 0 {iovdd}

* pin ramp, rising then falling
vpin pin 0 pwl(0 0 @RISE_START@ 0 @RISE_END@ {vdd} @FALL_START@ {vdd} @FALL_END@ 0)

* cell under test
@INSTANCE@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* charge drawn from the pin source, C
.meas tran q_rise integ i(vpin) from=@RISE_FROM@ to=@FALL_START@
.meas tran q_fall integ i(vpin) from=@FALL_FROM@ to=@TSTOP@

.end
