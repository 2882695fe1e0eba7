.. ---------------------------------------------------------------------------
.. datasheet.rst  Wire models of the sg13g2_io core-side nets
.. ---------------------------------------------------------------------------

=================
strand-pi datasheet
=================

1. Design
=========

strand-pi models the net between a pad's core pin and the core cells on its
other end. A net file names the driver, the pad, the sinks and the wire pieces.
The kit's technology LEF gives each piece its resistance and capacitance, and
the net becomes an RC ladder of pi sections. The ladder is reduced to Elmore
delays and the O'Brien-Savarino pi, following the admittance moments y1 to y3,
and written as a SPEF D_NET for OpenSTA. The reference-configuration method of
Characterization Method of Memory Compiler Using Reference Memories (sections
II.2 and II.4) picks the few lengths and slews that are simulated, and every
other point is interpolated. The proof compares each model with direct ngspice
runs at points that the fit never saw.

Each stage is one Tcl file under lib/strandpi. The table below lists them.

.. list-table::
   :header-rows: 1

   * - File
     - Stage
   * - tech.tcl
     - per-layer ohm/um and fF/um, via cut resistance
   * - ladder.tcl
     - net files and ladders of pi sections
   * - pincap.tcl
     - sink pin capacitance from ngspice charge
   * - reduce.tcl
     - Elmore delays, moments and the pi, one record a net and length
   * - spef.tcl
     - reduced and ladder D_NET views
   * - netlist.tcl, deck.tcl
     - project pad netlist and the stage, pi, pad and cell decks
   * - pool.tcl
     - ngspice job pool with a content-hash cache
   * - charlib.tcl
     - Liberty of the driver cell from the project's own runs
   * - sta.tcl
     - batch OpenSTA runs over stages and slews
   * - refnet.tcl, interp.tcl
     - trend, reference grid, pi window, interpolant
   * - proof.tcl
     - figures, histograms, written views

2. Shipped net
==============

The net out4ma_c2p (nets/out4ma_c2p.tcl) is driven by sg13g2_buf_4 and ends at
the c2p pin of sg13g2_IOPadOut4mA, whose pad pin carries 0.5 pF. Its pieces are
given in the table below. L runs from 20 um to 5000 um and the driver input
slew over the buf_4 index, 0.0186 ns to 2.5074 ns.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Layer
     - Length
   * - drv:X
     - tap
     - Via1 and Via2, 2 cuts each, then Metal3 0.20 um
     - 10 um
   * - tap
     - pad0:c2p
     - Metal3 0.20 um
     - L - 10 um
   * - tap
     - ff:D
     - Metal3 0.20 um, then Via2 and Via1, 2 cuts each
     - 50 um

Metal3 at 0.20 um gives 0.515 ohm/um and 0.0920 fF/um, Via1 and Via2 20 ohm a
cut. The ladder cuts each piece into sections of at most 10 um and at least
four; halving the section length on the 5 mm net moves the far-end delay by
under 0.1% (tests/flow.test, flow-1.1).

3. Sink pins
============

Sink pin capacitance is measured in ngspice as the charge drawn over a full
core swing, the mean of both edges, at each corner. The table below gives the
values at typ_1p2V_3p3V_25C (run: any proof or `strandpi grid`, pool stage
pincap).

.. list-table::
   :header-rows: 1

   * - Pin
     - Capacitance (fF)
   * - sg13g2_IOPadOut4mA/c2p
     - 39.47
   * - sg13g2_dfrbp_1/D
     - 1.72

The c2p pin is far from a linear capacitor: up to its own 50% point it draws
the charge of about 27 fF, and the rest later. No lumped capacitance holds
both the driver delay and its slew within 5% at short lengths, which bounds the
pi's window (section 5).

4. Views
========

The reduced view holds c2 on the driver pin, R to one internal node carrying
c1, and one resistor a load. A load whose Elmore delay is at least R times the
capacitance behind R hangs from the internal node. A load below that (the
flip-flop from about 40 um on) hangs from the driver pin and takes the
capacitance that would sit on the driver pin, so that its delay does not rest
on OpenSTA's Liberty pin capacitance. c2, R and c1 are solved so that the view
keeps y1, y2 and y3 of the record exactly and every load keeps its Elmore
delay. The ladder view writes the tree as it is, at most 20 sections a piece.

The reduced view is written inside the pi's window and the ladder view below
it. No view is written past the reach, and no view at a corner that sign-off
does not judge. Every D_NET omits pin capacitance (``*DESIGN_FLOW "PIN_CAP
NONE"``). OpenSTA 3.1.0 gives the reduced and the full ladder D_NET within 1%
of each other on both edges at 20 um and at the reach (flow-2).

5. Decks and the pi window
==========================

Delays are taken at 50% of the switching node's supply. Slews are taken at
20/80 for sg13g2_stdcell pins and 10/90 for sg13g2_io pins, as Liberty slews.
The input is a linear ramp of full swing slew / 0.6. Every stage and pi deck
uses a 5 ps maximum step, because a 50 ps step misread a 55 ps driver slew as
70 ps; a 2 ps step moves no measure by more than 0.5 ps (flow-1.2). Each edge
settles for 3 ns, the ramp and five times the tree's total RC.

The pi (pi.sp) was run against the full ladder at all 48 dense lengths and at
both end slews (run: ``strandpi grid``). It meets max(5%, 2 ps) on driver
delay and slew, both edges, from 1373 um to 3125 um, and misses at 1221 um and
at 3515 um. Below the window the c2p pin's late charge costs up to 2.45 times
the allowance at 20 um, and above it the pi's slew falls away, 3.69 times at
5000 um.

6. Reference grid
=================

The trend is OpenSTA on the reduced view at 48 log-spaced lengths and the
seven index slews. Its second difference picks lengths and slews, and where it
shows fewer bends than the limit, the widest gap takes the grid point nearest
its middle. The frozen grid (nets/ci_grid.tcl) is given in the table below.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L (um)
     - 20, 477, 763, 1221, 1953, 3125, 5000
   * - S (ns)
     - 0.0186, 0.174, 0.6408, 2.5074

The ratio of ngspice to the trend is interpolated in log L by monotone cubic
(Fritsch and Carlson) and linearly in S, and multiplied back onto the trend.
Nothing is extrapolated. The proof points are the 18 midpoints between
reference points and six points drawn with seed 1.

7. Driver Liberty
=================

OpenSTA with the shipped sg13g2_buf_4 tables was 17 to 19% slower than ngspice
on the kit netlist along the whole stage, so strand-pi characterises the
driver itself into build/lib/CORNER/strand_pi_sg13g2_stdcell_CORNER.lib. The
grid is the kit's index with points added until bilinear interpolation at
every midpoint was within half of max(5%, 2 ps): 8 input slews (1.885 ns
added) by 10 loads (12.58, 24.15 and 47.3 fF added). The library holds delay,
slew and input capacitance, and no power or leakage. OpenSTA 3.1.0 links a
cell to the first library that holds it but times it with the last one read,
so the project library is read last (tests/sta.test, run-own-1). Sign-off's
reference check gives a median error of 5.5% against the kit's tables.

Every characterisation run also samples the current into the load capacitor
at 27 output levels from 0.5% to 99.5% of vdd on both edges, and charlib can
write these as CCS driver tables (output_current_rise and output_current_fall,
times from the input's 50% crossing). They are written into a separate
library, strand_pi_sg13g2_stdcell_CORNER_ccs.lib, by ``strandpi routes`` only.
The signed-off library stays NLDM, because OpenSTA 3.1.0 comes out further
from ngspice with the CCS tables (section 9) and stops with error 1700 when the
library that a cell is linked to has no VDD voltage map, which is the case for
the shipped sg13g2_stdcell Liberty. At 1.885 ns and 0.72 pF the tabulated
current carries the load's charge over the sampled levels within 0.16% on the
rise and 0.08% on the fall (tests/charlib.test, charlib-run-1.1).

8. Proof figures
================

The table below gives the figures at typ_1p2V_3p3V_25C (run:
``tclsh bin/strandpi proof --pad sg13g2_IOPadOut4mA``). Each allowance is
max(5% of the reference, 2 ps); an excess is the worst error over its
allowance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
     - Worst point
   * - interp_excess
     - 0.576 (2.88%, 3.04 ps)
     - 1
     - flip-flop fall slew, 98 um, 1.57 ns
   * - pi_excess
     - 0.799 (3.99%, 8.09 ps)
     - 1
     - driver rise slew, 1544 um, 0.096 ns
   * - stage_path_pct
     - 8.33% (9.89 ps)
     - 10%
     - c2p fall, 98 um, 0.096 ns
   * - sta_slew_excess
     - 4.18 (20.9%)
     - none, listed
     - c2p rise, 603 um, 1.57 ns

The proof ran 62 ngspice decks (2 pin capacitance, 28 reference, 24 stage and
8 pi decks at the proof points) against 336 stage decks for the dense 48 x 7
grid. Its error histograms are written to build/report/PAD.CORNER.hist.txt.

9. OpenSTA slews
================

OpenSTA's slews from the written views were compared with stage.sp at the 21
unseen points inside the written range (20 um to the reach of 3125 um), under
every delay calculator of OpenSTA 3.1.0 on the NLDM libraries, and under the
two calculators that read CCS on a library with the project's CCS driver
tables. Each pin's slew is taken at its own library's thresholds on both
sides. The table below gives the worst slew error of each route (run:
``tclsh bin/strandpi routes --pad sg13g2_IOPadOut4mA``).

.. list-table::
   :header-rows: 1

   * - Libraries
     - Calculator
     - sta_slew_excess
     - Worst error
     - Worst point
   * - NLDM
     - dmp_ceff_elmore
     - 4.18
     - -20.9% (-51.0 ps)
     - c2p rise, 603 um, 1.57 ns
   * - NLDM
     - ccs_ceff, prima
     - 4.18
     - -20.9% (-51.0 ps)
     - as dmp_ceff_elmore, to which both fall back without CCS tables
   * - NLDM
     - dmp_ceff_two_pole
     - 8.07
     - -40.4% (-277.8 ps)
     - c2p rise, 2471 um, 1.57 ns
   * - NLDM
     - lumped_cap
     - 9.24
     - -46.2% (-246.6 ps)
     - c2p fall, 2471 um, 0.096 ns
   * - NLDM
     - arnoldi
     - 10.04
     - +50.2% (+87.1 ps)
     - driver fall, 2471 um, 0.096 ns
   * - CCS
     - ccs_ceff
     - 4.45
     - +22.2% (+118.7 ps)
     - c2p fall, 2471 um, 0.096 ns
   * - CCS
     - prima
     - 11.46
     - +57.3% (+94.8 ps)
     - driver fall, 1544 um, 1.57 ns

No route meets max(5%, 2 ps) at any of the 21 points. Under dmp_ceff_elmore the
best point still misses by 2.38 times its allowance. Three causes were
measured.

* OpenSTA hands a slew to a library with other thresholds as a ramp. Under
  every calculator the c2p slew is the 20/80 slew times exactly 80/60
  (tests/sta.test, run-16), where the c2p waveform of stage.sp gives 1.389 to
  1.567 at the same points. That alone puts the c2p slew 4% to 15% low. No
  calculator measures a load pin at its own thresholds.
* dmp_ceff_elmore gives the buffer's rising slew -12.1% to -3.6% off the
  same ladder with linear sink pin capacitors, where the falling slew holds
  within 3.0%. Against those linear pins the route's worst is still the c2p
  rise, -18.4%.
* The c2p pin's late charge (section 3) makes the real rising edge slower
  than any single pin capacitance gives. Against stage.sp the driver's rising
  slew is -14.8% to -5.9% off. OpenSTA 3.1.0 uses no receiver capacitance: the
  groups change no result of any calculator, in the pin or in the timing group
  (tests/sta.test, run-19).

The CCS routes do worse than dmp_ceff_elmore, so the kit's OpenSTA script
(sta/stages.tcl) sets dmp_ceff_elmore, the route with the lowest worst error.
Since no route holds any point, OpenSTA's slews are not claimed, and no slew
row gates the written views.

10. Open items
==============

signoff/pending lists every part of the specification not built yet and every
measured miss: the other five nets, the other five corners, pruning, the
Elmore bound row, SDF, the pad arcs and pad_path_pct, strandpi net, crosstalk
and the second metal stack, the range past the reach, OpenSTA's slews and the
unbounded ngspice crawl.
