* strand-pi pin capacitance of @CELL@/@PIN@@STATE@, @CORNER@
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
vpin pin 0 pwl(@RAMP@)

* cell under test
@INSTANCE@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* charge drawn from the pin source, C
@MEAS@

.end
