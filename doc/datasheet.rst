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

The proof ran 62 ngspice decks (2 pin capacitance, 28 reference, 24 stage and 8 pi decks at the proof points) against 336 stage decks for the dense 48 x 7 grid. Its
error histograms are written to build/report/PAD.CORNER.hist.txt.

9. Open items
=============

signoff/pending lists every part of the specification not built yet and every
measured miss: the other five nets, the other five corners, pruning, the
Elmore bound row, SDF, the pad arcs and pad_path_pct, strandpi net, crosstalk
and the second metal stack, the range past the reach, OpenSTA's slews and the
unbounded ngspice crawl.
