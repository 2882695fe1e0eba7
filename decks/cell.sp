* strand-pi cell @CELL@ from A to X, @CORNER@, input slew @SLEW@ ns, load @LOAD@ pF
* ---------------------------------------------------------------------------
* cell.sp  One buffer arc into a lumped load through two edges
* ---------------------------------------------------------------------------

* models and cells; ngspice keeps the first definition of a subcircuit, so
* a netlist from sign-off comes ahead of the kit's
.include @HEADER@
@NETLIST@
.include @STDCELL@

* ngspice 45 sets delmin to 1e-11 of the maximum step at .tran and ignores
* this card, which is written with that same value.
.options delmin=@DELMIN@

* supply
vvdd vdd 0 {vdd}

* input ramp, rising then falling
@STIMULUS@

* cell and load; vload senses the load current for the CCS tables
xdut x a vdd 0 @CELL@
vload x load 0
cload load 0 @LOAD@p

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* measures, s and C
@MEAS@

.end
