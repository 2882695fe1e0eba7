* strand-pi pi load of @NET@: @DRIVER@ into c_near, r_pi and c_far, @CORNER@, input slew @SLEW@ ps
* ---------------------------------------------------------------------------
* pi.sp  Driver into the reduced pi load through two edges
* ---------------------------------------------------------------------------

* models and cells
.include @HEADER@
.include @STDCELL@
.include @NETLIST@

* ngspice 45 sets delmin to 1e-11 of the maximum step at .tran and ignores
* this card, which is written with that same value.
.options delmin=@DELMIN@

* supplies
vvdd   vdd   0 {vdd}
viovdd iovdd 0 {iovdd}

* input ramp, rising then falling
@STIMULUS@

* driver and pi load; the pad netlist is included but not placed
@BODY@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* measures, s
@MEAS@

.end
