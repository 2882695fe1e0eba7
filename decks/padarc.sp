* strand-pi pad @CELL@ arc @ARC@@SIDE@, @CORNER@, input slew @SLEW@ ns, load @LOAD@ pF
* ---------------------------------------------------------------------------
* padarc.sp  One pad arc into a lumped load through two edges
* ---------------------------------------------------------------------------

* models and pad; ngspice keeps the first definition of a subcircuit
.include @HEADER@
.include @NETLIST@

* ngspice 45 sets delmin to 1e-11 of the maximum step at .tran and ignores
* this card, which is written with that same value.
.options delmin=@DELMIN@

* supplies
vvdd   vdd   0 {vdd}
viovdd iovdd 0 {iovdd}

* input ramp, rising then falling, and held pins
@STIMULUS@

* pad and loads
@BODY@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* measures, s and V
@MEAS@

.end
