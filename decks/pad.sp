* strand-pi pad @CELL@ alone, input @EDGE@, @CORNER@, input slew @SLEW@ ps
* ---------------------------------------------------------------------------
* pad.sp  One pad arc from an ideal ramp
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

* input ramp
@STIMULUS@

* pad and load
@BODY@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* measures, s
@MEAS@

.end
