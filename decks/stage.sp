* strand-pi stage @NET@: @DRIVER@ into the RC tree, @CORNER@, input slew @SLEW@ ps
* ---------------------------------------------------------------------------
* stage.sp  Driver, RC tree and sink cells through two edges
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

* driver, wire and sinks
@BODY@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* measures, s
@MEAS@

.end
