* strand-pi padcheck @CHECK@ of @CELL@, @CORNER@, @POINT@
* ---------------------------------------------------------------------------
* padcheck.sp  Own check run of the bidirectional pad
* ---------------------------------------------------------------------------

* models and pad
.include @HEADER@
.include @NETLIST@

* supplies
vvdd   vdd   0 {vdd}
viovdd iovdd 0 {iovdd}

* edges and held pins
@SOURCES@

* pad, loads and pull
@CIRCUIT@

.tran @TSTEP@ @TSTOP@ 0 @TMAX@

* measures, s, V and A s
@MEAS@

.end
