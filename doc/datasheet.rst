.. ---------------------------------------------------------------------------
.. datasheet.rst  Wire models of the sg13g2_io core-side nets
.. ---------------------------------------------------------------------------

===================
strand-pi datasheet
===================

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
     - Liberty of the driver cells from the project's own runs
   * - padlib.tcl, kitref.tcl
     - Liberty of the four pads, and its comparison with the kit's tables
   * - sta.tcl
     - batch OpenSTA runs over stages and slews
   * - refnet.tcl, interp.tcl
     - trend, reference grid, pi window, interpolant
   * - proof.tcl
     - figures and written views
   * - histogram.tcl
     - error histograms as text and as gnuplot PNG

2. Shipped nets
===============

Six nets cover the core-side pins of the four pads, one file each under
nets/. Every trunk runs on Metal3 at its 0.20 um minimum width, L runs from 20
um to 5000 um, and each stdcell pin is reached through Via1 and Via2 of two
cuts each. A pad pin that is a sink carries 0.5 pF. The table below lists the
nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Driver and input slew index
     - Trunk end
     - Side branch
   * - out4ma_c2p
     - sg13g2_buf_4 X, 0.0186 to 2.5074 ns
     - sg13g2_IOPadOut4mA c2p
     - 50 um to sg13g2_dfrbp_1 D, 10 um from the driver
   * - out30ma_c2p
     - sg13g2_buf_8 X, 0.0186 to 2.5074 ns
     - sg13g2_IOPadOut30mA c2p
     - 50 um to sg13g2_dfrbp_1 D, 10 um from the driver
   * - inout16ma_c2p
     - sg13g2_buf_4 X, 0.0186 to 2.5074 ns
     - sg13g2_IOPadInOut16mA c2p, c2p_en high
     - none
   * - inout16ma_c2p_en
     - sg13g2_buf_4 X, 0.0186 to 2.5074 ns
     - sg13g2_IOPadInOut16mA c2p_en, c2p low
     - none
   * - in_p2c
     - sg13g2_IOPadIn p2c, pad pin 0.12 to 3.5 ns
     - sg13g2_dfrbp_1 D
     - 50 um to sg13g2_buf_1 A, 10 um from the pad
   * - inout16ma_p2c
     - sg13g2_IOPadInOut16mA p2c, pad pin 0.12 to 3.5 ns, c2p_en and c2p low
     - sg13g2_dfrbp_1 D
     - 50 um to sg13g2_buf_1 A, 10 um from the pad

A net file names the pad, the driver, the length range, the pieces and the
sinks. Pieces whose length is L or L-N scale with the trunk. The reader
fails with the file and line when the driver's pins are not an input and the
output it drives, when a sink pin is not an input of its cell, or when a sink
is the driver itself (tests/ladder.test, ladder-2.10 to ladder-2.13). The
held pins of each pad role come from one table in lib/strandpi/kit.tcl, which
the decks, the pin capacitance runs and the OpenSTA netlists all read.

Metal3 at 0.20 um gives 0.515 ohm/um and 0.0920 fF/um, Via1 and Via2 20 ohm a
cut. The ladder cuts each piece into sections of at most 10 um and at least
four; halving the section length on the 5 mm net moves the far-end delay by
under 0.1% (tests/flow.test, flow-1.1). On in_p2c at 1000 um the Elmore delay
to the flip-flop is 24.648 ps and to the buffer 0.706 ps, as the hand
calculation from these figures gives (ladder-3.1).

3. Pin capacitance
==================

Pin capacitance is measured in ngspice as the charge drawn from a 200 ps
ramp over the whole swing, divided by the swing, with a 5 ps maximum step
(at 20 ps the rising c2p charge came out 3.8% low). Sink pins of the ladders
take the mean of both edges, with the other pins of a pad held as in the
net. A released pad pin (the c2p_en sink) is pulled to ground by 0.25 mS as in
the pad Liberty's three-state arcs, because with it floating the operating
point does not converge. The table below gives the sink pins at
typ_1p2V_3p3V_25C (run: ``tclsh bin/strandpi proof --pad PAD --nets all``,
pool stage pincap).

.. list-table::
   :header-rows: 1

   * - Pin
     - Capacitance (fF)
   * - sg13g2_IOPadOut4mA/c2p
     - 40.37
   * - sg13g2_IOPadOut30mA/c2p
     - 40.37
   * - sg13g2_IOPadInOut16mA/c2p, c2p_en high
     - 33.16
   * - sg13g2_IOPadInOut16mA/c2p_en, c2p low
     - 27.13
   * - sg13g2_dfrbp_1/D
     - 1.72
   * - sg13g2_buf_1/A
     - 2.80

The pad Liberty (section 8) holds every pad input pin, rise and fall apart.
The other pins of the pad are held as the table below gives, with the pad
pin at 0.5 pF and p2c at 0.02 pF where they are outputs. The bidirectional
pad pin is measured with its driver off. The values are at
typ_1p2V_3p3V_25C (run: ``tclsh bin/strandpi liberty``, pool stage pincap).

.. list-table::
   :header-rows: 1

   * - Pad
     - Pin
     - Other pins
     - Rise (fF)
     - Fall (fF)
     - Rise to 50% (fF)
   * - sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA
     - c2p
     - none
     - 40.36
     - 40.36
     - 27.38
   * - sg13g2_IOPadInOut16mA
     - c2p
     - c2p_en high
     - 33.34
     - 33.02
     - 24.77
   * - sg13g2_IOPadInOut16mA
     - c2p_en
     - c2p low
     - 26.71
     - 27.51
     - 23.75
   * - sg13g2_IOPadInOut16mA
     - pad
     - c2p_en low, c2p low
     - 177.90
     - 177.91
     - 104.17
   * - sg13g2_IOPadIn
     - pad
     - none
     - 111.47
     - 111.48
     - 42.73

With the driver on (c2p_en high, c2p low) the same measure on the
bidirectional pad pin gives 15.73 pF on the rise and -0.53 pF on the fall,
and the rise grows with the settling time, because the ramp source feeds the
driver's current (tests/pincap.test). Doubling the settling time moves no
driver-off value by more than 0.21%, and halving the step by no more than
0.04%.

The c2p pin is far from a linear capacitor. Up to its own 50% point it draws
the charge of 27.4 fF on the rise and 29.6 fF on the fall, and the rest
later. OpenSTA takes the pin as one linear capacitor, so the value written
sets both ends of the written ranges of out4ma_c2p and out30ma_c2p. With the
whole-swing value OpenSTA is about 10 ps slow on the path to c2p at the
fastest input slew on short nets, and with less charge the path through the
pad to its pad pin comes out short on long ones. The pad Liberty therefore
writes the c2p capacitance of sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA two
thirds of the way from the charge to the 50% point to the whole-swing
charge, 36.04 fF on the rise and 36.78 fF on the fall (share 0.667 in
padlib.tcl). That is within the factor of 1.35 that sign-off's capacitance
check allows against its own whole-swing run. sg13g2_IOPadInOut16mA keeps the
whole-swing value, because its nets are written from 20 um up to the pi's
reach with it.

The table below gives the written range of each route (run: ``tclsh
bin/strandpi grid --net nets/NET.tcl --corner typ_1p2V_3p3V_25C`` on a copy
of the project with the pad Liberty as stated). The rows with a straight ramp
and a fixed capacitance were run on the pad Liberty of 12 p2c slew points,
the others on that of 13 (section 8). Compared entry by entry, the c2p to
pad tables of the two differ by at most 0.22 ps (0.04%).

.. list-table::
   :header-rows: 1

   * - c2p capacitance, rise and fall (fF)
     - Input edge of the c2p to pad arcs
     - out4ma_c2p (um)
     - out30ma_c2p (um)
     - Ratio to the whole-swing charge
   * - 40.36, 40.36 (whole swing, before)
     - straight ramp
     - 236 to 1953
     - 58 to 1737
     - 1.00
   * - 36.0, 36.0
     - straight ramp
     - 20 to 1737
     - 20 to 1737
     - 1.12
   * - 33.0, 33.0
     - straight ramp
     - 20 to 1544
     - 20 to 1737
     - 1.22
   * - 30.0, 30.0
     - straight ramp
     - 20 to 1544
     - 20 to 1737
     - 1.345
   * - 27.38, 29.61 (charge to 50%)
     - straight ramp
     - 20 to 1373
     - 20 to 1737
     - 1.47, outside sign-off's rule
   * - 36.04, 36.78 (share 0.667, adopted)
     - straight ramp
     - 20 to 1737
     - 20 to 1737
     - 1.12, 1.10
   * - 40.36, 40.36
     - measured c2p edge
     - 236 to 3125
     - 58 to 1737
     - 1.00
   * - 36.0, 36.0
     - measured c2p edge
     - 20 to 3125
     - 20 to 1737
     - 1.12

On out4ma_c2p the two ends pull against each other. At 20 um the worst path
is the one to c2p on the rise (12.21% with the whole-swing value, 8.51% at
36 fF), and at 1953 um the path to the pad pin on the rise (9.58% and
10.31%). By linear interpolation between those runs no single rise
capacitance holds both, so the adopted route writes 20 um to 1737 um, where
the whole-swing value wrote 236 um to 1953 um. out30ma_c2p ends at the pi's
reach on every route.

The measured edge is the rising c2p waveform of out4ma_c2p at 763 um and a
96.6 ps input slew in stage.sp, whose 10/90 time is 1.466 times its 20/80
time, against 1.333 for a straight ramp. Only the c2p to pad arcs of the two
pads were characterised with it, mirrored for the fall, and it carried the
long end of out4ma_c2p to the pi's reach. It is not adopted, because
sign-off's ``[models] waveform`` applies to every cell of the configuration.
The buffers, the pad to p2c and c2p_en arcs and the stimulus of every bench
would have to take the same edge, and that whole route has not been run. It
stands in signoff/pending (plan:route:measured_edge).

No lumped capacitance holds both the driver delay and its slew within 5% at
short lengths either, which bounds the pi's window (section 5).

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

Views are written over the written range only, the reduced view inside the
pi's window and the ladder view below it. ``strandpi grid`` runs OpenSTA on
the view that would be written at each of the 48 dense lengths up to the
pi's reach, at both end slews, against the stage.sp runs of the pi scan, and
takes the longest run of lengths where every stage and pad path holds 10%.
Each path runs on through the arc that reads its sink's slew (section 9).
A path whose ngspice delay changes sign between the end slews fails its
length, because it passes zero delay in between, where no nonzero error is
within 10% of it. The range is frozen in nets/ci_grid.tcl as path_low and
path_high. The table below gives each net's written range at
typ_1p2V_3p3V_25C (run: ``tclsh bin/strandpi grid --net nets/NET.tcl --corner
typ_1p2V_3p3V_25C``).

.. list-table::
   :header-rows: 1

   * - Net
     - pi window (um)
     - Written range (um)
     - What ends it
   * - out4ma_c2p
     - 1373 to 3125
     - 20 to 1737
     - pad pin path above (10.30% at 1953 um)
   * - out30ma_c2p
     - 1373 to 1737
     - 20 to 1737
     - the pi's reach
   * - inout16ma_c2p
     - 1221 to 3125
     - 20 to 3125
     - the pi's reach
   * - inout16ma_c2p_en
     - 424 to 3125
     - 20 to 3125
     - the pi's reach
   * - in_p2c
     - 20 to 2779
     - 20 to 763
     - wire stage to the flip-flop above (1.12 at 858 um)
   * - inout16ma_p2c
     - 20 to 2779
     - 20 to 763
     - wire stage to the flip-flop above (1.12 at 858 um)

The p2c paths start at 50% of the pad pin's swing. The receiver trips well
below that on the rise, so the rise delay to the flip-flop pin goes from
+61 ps at a 0.12 ns pad slew to -811 ps at 3.5 ns at 20 um, and from +731 ps
to -113 ps at 5000 um (stage.sp runs of in_p2c at those points). Every length
therefore has a pad slew where the path delay is zero, and OpenSTA's few ps
of error exceed 10% of the path around it. The grid scans a p2c net at all
thirteen slews of the pad-slew index at every dense length. A length holds when
the wire stage, OpenSTA's delay from the p2c pin to each sink pin, is within
max(5%, 2 ps) of stage.sp at every slew, and each whole path misses 10% only
in a band around its own zero crossing. Such a band runs from the last slew
that holds before the misses to the first one after them, so its ends are
index slews at which the path held. A miss whose delay keeps its sign fails
the length. Each path's band is frozen per length in nets/ci_grid.tcl, and
the bench takes the hull of the two neighbouring scanned lengths at an unseen
point between them, leaving out only the paths whose own band holds the
point's slew. Only the rising paths have a band. The table below gives the
bands of both p2c nets, equal on the two (run: ``tclsh bin/strandpi grid
--net nets/in_p2c.tcl --corner typ_1p2V_3p3V_25C``, and the same for
inout16ma_p2c). A length between two rows takes the wider band of both.

.. list-table::
   :header-rows: 1

   * - Length (um)
     - Flip-flop D path, rise (ns)
     - sg13g2_buf_1 X path, rise (ns)
   * - 20 to 40.5
     - 0.75 to 1.5
     - 0.6 to 1.5
   * - 45.5 to 51.2
     - 0.75 to 1.5
     - 0.75 to 1.5
   * - 57.6 to 166
     - 0.9 to 1.5
     - 0.75 to 1.5
   * - 186 to 265
     - 0.9 to 1.5
     - 0.9 to 1.5
   * - 298 to 537
     - 0.9 to 1.5
     - 0.9 to 1.8
   * - 603 to 763
     - 0.9 to 1.8
     - 0.9 to 1.8

The grid also prints the largest scanned error inside the bands: over the
written range it is 11.03 ps (9.8%, sg13g2_buf_1 rise, 20 um, 1.5 ns, a band
end).

Above 763 um the wire stage to the flip-flop misses on the fall under the
reduced view: at 858 um it is 1.12 of its allowance, and the excess reaches
3.41 at 2471 um. At 1953 um and 0.12 ns, for instance, stage.sp gives a wire
stage of 98.3 ps on the rise and 88.0 ps on the fall, where OpenSTA gives
82.3 ps and 91.1 ps on the reduced view and 83.3 ps on both edges on the
ladder view. Which part of OpenSTA's wire delay causes it was not isolated.
The band also widens to the end of the index past 1737 um.

The table below gives the worst path error of out4ma_c2p's scan at the
lengths around the range that the whole-swing c2p capacitance (40.36 fF)
wrote, 236 to 1953 um. The adopted value of section 3 replaced that route, so
these figures are not those of the shipped Liberty, under which the range is
20 to 1737 um and 1953 um fails at 10.30%.

.. list-table::
   :header-rows: 1

   * - Length (um)
     - Worst path error
     - Path
   * - 20
     - 12.21%
     - c2p rise, 0.0186 ns
   * - 210
     - 10.16%
     - c2p rise, 0.0186 ns
   * - 236
     - 9.96%
     - c2p rise, 0.0186 ns
   * - 1953
     - 9.58%
     - pad pin rise, 0.0186 ns
   * - 2197
     - 10.14%
     - pad pin rise, 0.0186 ns
   * - 3125
     - 11.26%
     - pad pin rise, 0.0186 ns

Below 236 um the whole-swing value misses, because OpenSTA takes the c2p pin
as a linear capacitance (section 3). At the long end the pad's c2p to pad
table, made with a straight input ramp, meets the slow tail of the c2p
waveform. At 1373 um and 0.0186 ns OpenSTA's pad delay from c2p is already
127 ps short of stage.sp on the rise, and the error grows with length until
the path misses above the written range. No view is written outside the range, past the pi's reach or at
a corner that sign-off does not judge; signoff/pending lists both ends with
their errors. Every D_NET omits pin capacitance (``*DESIGN_FLOW "PIN_CAP
NONE"``). OpenSTA 3.1.0 gives the reduced and the full ladder D_NET within 1%
of each other on both edges at 20 um and at the reach (flow-2).

An integrator's own net is written by ``strandpi net`` from a design net
file that follows one shipped net (README, Integrator's own nets). The
command matches the design's driver, pad, sinks and every piece to the
shipped net, takes the trunk length L from the pieces of length L or L-N, and
refuses any other difference, an L outside the written range, a corner that
sign-off does not judge and a net that no passing sign-off run has judged.
Inside the range it builds and reduces the design's own ladder at L and
writes the same form as above under the design's names, so the views between
the reference lengths come from the same reduction as those at them. The
run's rows and figures are quoted in a report beside the view. At 536.5 um
the view under the names of tests/cases/net/tx_data.tcl gives OpenSTA
arrivals identical to those of the bench's view in all six decimals of a ps
that OpenSTA prints, at the driver pin, both sink pins and the pad pin, both
edges (tests/net.test, net-5.1, which holds them within 0.01 ps).

5. Decks and the pi window
==========================

Delays are taken at 50% of the switching node's supply. Slews are taken at
20/80 for sg13g2_stdcell pins and 10/90 for sg13g2_io pins, as Liberty slews.
A buffer driver's input is a linear ramp of full swing slew / 0.6 to vdd. A
pad driver's pad pin is a ramp to iovdd of slew / 0.8, its delays run from 50%
of iovdd at the pad pin, and its p2c slew is read at 10/90, as the pad
Liberty reads it. Stage and pi decks of a buffer driver use a 5 ps maximum
step, because a 50 ps step misread a 55 ps driver slew as 70 ps; a 2 ps step
moves no measure by more than 0.5 ps (flow-1.2). A pad driver's p2c edges are
as short as 32 ps, so its decks step at 2.5 ps, as the pad Liberty's p2c arcs
do. Each edge settles for 3 ns, the ramp and five times the tree's total RC.
A pad output left open (p2c of a c2p sink) carries 0.02 pF, and a released
pad pin the 0.25 mS pull of section 3.

The pi (pi.sp) was run against the full ladder at all 48 dense lengths and at
both end slews (run: ``strandpi grid``). For out4ma_c2p it meets max(5%, 2 ps)
on driver delay and slew, both edges, from 1373 um to 3125 um, and misses at
1221 um and at 3515 um. Below the window the c2p pin's late charge costs up to
2.39 times the allowance at 20 um, and above it the pi's slew falls away,
3.70 times at 5000 um. The other nets' windows are given in section 4; the
stronger sg13g2_buf_8 ends its window at 1737 um (1.24 at 1953 um). A pad's
receiver delay passes zero between the end slews, where 2 ps is the whole
allowance, so the p2c nets' pi is scanned at every pad slew of the index. It
holds from 20 um to 2779 um and misses at 3125 um. At the end slews alone it
held to 5000 um, and the bench then found 1.10 at 3515 um and 1.14 ns (the
p2c rise delay, 2.49 ps off), a point kept in nets/ci_kept.tcl.

6. Reference grid
=================

The trend is OpenSTA on the reduced view at 48 log-spaced lengths and the
index slews of the driver (seven for the buffers, thirteen pad slews for the
pads). Its second difference picks lengths and slews, and where it shows fewer
bends than the limit of seven lengths and four slews, the widest gap takes the
grid point nearest its middle. A reference interval wider than a factor of 10
then takes the dense length nearest its log middle, past the limit if need
be: the trend picked 20 um and 477 um for out30ma_c2p and nothing between,
and interp_excess missed at 97.7 um (1.23) before the split. The frozen grids
(nets/ci_grid.tcl) are given in the table below. The slew axis takes, beside
its bends, the index point nearest the middle of its widest interval in S,
because the interpolant is linear in S. With four slews out30ma_c2p missed
interp_excess at 1544 um and 1.574 ns (1.12, the flip-flop's D slew on the
rise) once the c2p capacitance of section 3 changed its trend (run:
``signoff run signoff/strand_pi.toml``, bench out30ma).

.. list-table::
   :header-rows: 1

   * - Net
     - L (um)
     - S (ns)
   * - out4ma_c2p
     - 20, 40, 147, 537, 1221, 1953, 3125, 5000
     - 0.0186, 0.0966, 0.6408, 1.263, 2.5074
   * - out30ma_c2p
     - 20, 82, 335, 537, 1221, 1953, 3125, 5000
     - 0.0186, 0.0966, 0.6408, 1.263, 2.5074
   * - inout16ma_c2p
     - 20, 58, 166, 335, 603, 1737, 5000
     - 0.0186, 0.174, 0.6408, 1.263, 2.5074
   * - inout16ma_c2p_en
     - 20, 65, 117, 210, 679, 1737, 5000
     - 0.0186, 0.174, 0.6408, 1.263, 2.5074
   * - in_p2c, inout16ma_p2c
     - 20, 104, 424, 1221, 1953, 3125, 5000
     - 0.12, 0.24, 0.48, 1.8, 3.5

The ratio of ngspice to the trend is interpolated in log L by monotone cubic
(Fritsch and Carlson) and linearly in S, and multiplied back onto the trend.
A quantity whose trend is not positive at every reference point (a p2c rise
delay) takes the difference of ngspice and trend instead, because the ratio
has a pole where the trend crosses zero; the ratio gave in_p2c an
interp_excess of 11.87, the difference 0.52. Nothing is extrapolated. The
proof points are the midpoints between reference points, six points drawn
with seed 1, three short-end lengths in the lower half of the first interval
at the fastest reference slew and at every slew midpoint, the log-middle of
the lower half of every other interval at every slew midpoint, and one length
inside each end of the written range at the fastest reference slew and every
slew midpoint. That makes 65 points for the nets with eight lengths, 59 for
the others and 51 for the p2c nets, which have no written range.

7. Driver Liberty
=================

OpenSTA with the shipped sg13g2_buf_4 tables was 17 to 19% slower than ngspice
on the kit netlist along the whole stage, so strand-pi characterises the
driver itself into build/lib/CORNER/strand_pi_sg13g2_stdcell_CORNER.lib. The
grid is the kit's index with points added until bilinear interpolation at
every midpoint was within half of max(5%, 2 ps): 8 input slews (1.885 ns
added) by 10 loads (12.58, 24.15 and 47.3 fF added) for sg13g2_buf_4, and the
kit's 7 input slews by 10 loads (24.28, 47.55 and 94.1 fF added) for
sg13g2_buf_8, whose worst midpoint is 0.908 of that margin and whose input
capacitance is 9.69 fF. The library holds delay,
slew and input capacitance, and no power or leakage. OpenSTA 3.1.0 links a
cell to the first library that holds it but times it with the last one read,
so the project library is read last (tests/sta.test, run-own-1). Sign-off's
reference check gives a median error of 5.98% against the kit's tables over
600 entries of both buffers, sg13g2_buf_8 furthest at 6.22% (CI, commit
fe878f7).

Every characterisation run also samples the current into the load capacitor
at 27 output levels from 0.5% to 99.5% of vdd on both edges, and charlib can
write these as CCS driver tables (output_current_rise and output_current_fall,
times from the input's 50% crossing). They are written into a separate
library, strand_pi_sg13g2_stdcell_CORNER_ccs.lib, by ``strandpi routes`` only.
The signed-off library stays NLDM. OpenSTA 3.1.0 stops with error 1700 when
the library that a cell is linked to has no VDD voltage map, which is the case
for the shipped sg13g2_stdcell Liberty, so the CCS route needs a renamed copy
of the library read first, and its slews miss the bound as well (section 10). At 1.885 ns and 0.72 pF the tabulated
current carries the load's charge over the sampled levels within 0.16% on the
rise and 0.08% on the fall (tests/charlib.test, charlib-run-1.1).

8. Pad Liberty
==============

strand-pi characterises the four pads of the first release itself into
build/lib/CORNER/strand_pi_sg13g2_io_CORNER.lib (lib/strandpi/padlib.tcl),
because the shipped tables disagree with ngspice by more than a whole-path
budget allows. The runs use the project's pad netlists (README, kit
work-rounds), the kit's cell and pin names and the kit's units. Delays are
taken at 50% of each pin's own supply and slews at 10/90, with straight input
ramps. OpenSTA reads this library in place of the kit's sg13g2_io Liberty.
It holds delay, slew and pin capacitance, and no power, leakage or CCS. The
table below lists the arcs.

.. list-table::
   :header-rows: 1

   * - Pad
     - Arc
     - Held
   * - sg13g2_IOPadOut4mA, sg13g2_IOPadOut30mA
     - c2p to pad, combinational
     - none
   * - sg13g2_IOPadIn
     - pad to p2c, combinational
     - none
   * - sg13g2_IOPadInOut16mA
     - c2p to pad, combinational
     - c2p_en high, p2c 0.02 pF
   * - sg13g2_IOPadInOut16mA
     - c2p_en to pad, three_state_enable and three_state_disable
     - c2p at the level the pad goes to, p2c 0.02 pF
   * - sg13g2_IOPadInOut16mA
     - pad to p2c, combinational, when !c2p_en
     - c2p_en low, c2p low

A released pad is held at the other rail by a 0.25 mS conductance that is on
only while the driver is off. The enable delay runs from c2p_en at 50% to the
pad at 50%, with the pull switched off at the edge. The disable delay runs
from c2p_en at 50% to the pad moving 10% of iovdd off the rail it was driven
to. A pad that never moves 10% fails its run. At 1 mS the 16 mA driver,
still on when the pull returns, sagged the whole 10% at slow_1p08V_3p0V_125C,
and at 0.25 mS it holds 2.6%, which shortens the disable delay by that share
of the move. The disable group needs transition tables, or OpenSTA 3.1.0
warns, and OpenSTA keeps the largest slew of all arcs into a pin. The pad's
swing under the pull (10.4 ns at 1 pF, 89 ns at 10 pF) would then become the
pad slew of every path through sg13g2_IOPadInOut16mA, so the disable group
holds the enable transitions of the same point (tests/readers.test,
readers-sta-2). The enable tables hold for a pad settled at the pulled rail.
A pad enabled a few ns after a disable has not settled, and switches sooner
than the tables give.
Pad-pin arcs step at 10 ps and p2c arcs at 2.5 ps; halving either moved no
measure by more than 0.51 of max(0.5%, 0.5 ps) at the smallest point of any
arc at the three sign-off corners.

OpenSTA adds a bidirectional pin's own capacitance to the load of its own
driver. With a 0.5 pF pad load on sg13g2_IOPadInOut16mA, report_dcalc from
c2p to pad gives a total output net capacitance of 0.6779 pF, the pad pin's
0.1779 pF (the mean of rise and fall, measured with the driver off)
included. Every arc into a bidirectional pin, the c2p to pad arc and both
c2p_en to pad arcs of sg13g2_IOPadInOut16mA, is therefore characterised with
its load index as the total net capacitance. Each run loads the pad with the
index less the pin's own capacitance, and an index below that capacitance is
an error (tests/padlib.test, padlib-load-1 to padlib-load-3). Before this, the
runs loaded the pad with the whole index, and OpenSTA's pad pin slew at the
end of the inout16ma_c2p path was 12.2% (43.3 ps) above ngspice (pad pin
rise, 33.9 um, 0.0963 ns). With the index as the total it is 1.27% (4.5 ps)
off (runs: ``tclsh bin/strandpi proof --pad sg13g2_IOPadInOut16mA`` on each
Liberty). At 0.5 pF and a 0.1 ns input the c2p to pad rise transition went
from 354.5 ps to 303.1 ps and the delay from 1299.3 ps to 1251.5 ps.

Each arc is on the kit's index, with 0.5 pF added to every pad-pin load axis
(the load of the project's nets, below the kit's first 1 pF), the kit's p2c
max_capacitance added to the p2c load axis, and midpoints added until
bilinear interpolation at every midpoint is within half of max(5%, 2 ps). The
table below gives the grids at typ_1p2V_3p3V_25C (run: ``tclsh bin/strandpi
refine --most 13``, recorded in padlib.tcl).

.. list-table::
   :header-rows: 1

   * - Pad and arc
     - Grid
     - Points added to the kit's index
     - Worst midpoint, share of the half bound
   * - sg13g2_IOPadIn pad to p2c
     - 13 x 8
     - 0.36, 0.75, 0.9, 1.5, 1.8, 2.95 ns; 0.5268 pF
     - 0.924
   * - sg13g2_IOPadOut4mA c2p to pad
     - 7 x 7
     - 0.5 pF
     - 0.087
   * - sg13g2_IOPadOut30mA c2p to pad
     - 7 x 8
     - 0.5, 1.25 pF
     - 0.662
   * - sg13g2_IOPadInOut16mA c2p to pad
     - 7 x 7
     - 0.5 pF
     - 0.497
   * - sg13g2_IOPadInOut16mA c2p_en to pad
     - 7 x 7
     - 0.5 pF
     - 0.367
   * - sg13g2_IOPadInOut16mA pad to p2c
     - 13 x 8
     - 0.36, 0.75, 0.9, 1.5, 1.8, 2.95 ns; 0.5275 pF
     - 0.927

The two pad to p2c arcs need a 13th slew point, 2.95 ns, for the p2c rise
near zero delay. With 12 they stopped at 1.04 and 1.05 of half the bound,
and the 13th was first out of reach, because ngspice 45 stopped three of its
midpoint runs with "Timestep too small" at the end of the falling pad ramp
(2.675 ns and 3.225 ns). Those ramps last 1337.5 and 1612.5 steps of 2.5 ps,
so their end lay a whole number of half steps after their start, and a trial
that moved every breakpoint off the step grid counted from zero failed a run
whose falling ramp began 3664.5 steps after the rising one ended. Each pad
deck therefore keeps every gap between breakpoints, and from the last one to
the stop, at least a tenth of a step away from whole and half steps. The
free gaps are lengthened by less than a step, and each ramp takes one more
point on its own line, which leaves the stimulus unchanged
(tests/padlib.test, padlib-deck-6 and padlib-deck-7). The refine to 13 points
then ran all 375 runs of its last round and every earlier one with no
failure. The p2c rise delay is
negative at slow pad slews, -789 ps at 3.5 ns and 0.024 pF, and is kept as
measured. With 12 p2c slew points one typ grid was 444 runs and 24.4 CPU
minutes of ngspice, about half of it in the three-state arc's settling after
the disable edge. The 13th adds 16 runs of the two pad to p2c arcs. On a
fresh clone on 2 cores the pad Liberty took 617 s and its smoke runs 62 s of
CI's 16 min 22 s (run: ``bash .ci/run`` with ``taskset -c 0,1``, commit
814fda7), when out4ma_c2p was the only net in the CI sample. With the five
sample nets and sg13g2_buf_8, CI took 31 min 47 s (same run, commit fe878f7),
with the pad pin slew rows 34 min 5 s (commit 8ffbf10), with the whole
paths through the sinks' reading arcs and in_p2c written 40 min 52 s (commit
0a2bc7c), and with the padcheck bench, 13 p2c slew points and five
reference slews a net 40 min 12 s (commit db97c85).

Sign-off's arcs check re-simulates every table it can reach at one grid point
and one point between, and all 54 of its pad and buffer items pass (run:
``signoff run signoff/strand_pi.toml --only arcs``). It puts the index on the
pad pin as an external capacitor, so on the sg13g2_IOPadInOut16mA c2p to pad
arc its runs carry the pin's own 0.178 pF more than the table's. Its items
there still pass, the nearest being the fall slew at 1 pF, 528.9 ps against
553.8 ps (4.5%). It does not simulate the three_state_disable tables, the
c2p_en to pad enable tables, the pad to p2c arc of sg13g2_IOPadInOut16mA with
c2p_en low or the c2p_en capacitance, and it notes that the library has no
arc from c2p to p2c. The bench padcheck checks each of them under sign-off
with decks of its own (decks/padcheck.sp), written apart from the
characterisation deck. Its enable runs hold the pad at its rail with a
4 kohm pull through a switch that opens 200 ps before the edge, its disable
runs pull with a plain resistor, and its receiver runs take the falling edge
first. Each table is compared at one grid point and one point between grid
points in both axes, interpolated bilinearly as OpenSTA does. The table
below gives the figures at typ_1p2V_3p3V_25C (run: ``signoff run
signoff/strand_pi.toml``, bench padcheck).

.. list-table::
   :header-rows: 1

   * - Row
     - Compared
     - Value
     - Bound
   * - padcheck_excess
     - 24 table values at 0.33 ns and 3 pF and at 0.25 ns and 2.5 pF (the
       three-state arcs), and at 0.9 ns and 0.192 pF and at 0.825 ns and
       0.168 pF (pad to p2c)
     - 0.088 (pad to p2c cell_rise between points, 53.4 ps against 53.7 ps)
     - 1, of max(5%, 2 ps)
   * - padcheck_cap_ratio
     - c2p_en rise, fall and mean against the charge over swing
     - 1.0006
     - 1.35
   * - padcheck_cap_pct
     - the same, each edge against its own charge
     - 0.063%
     - 1%
   * - chain_path_pct
     - OpenSTA's c2p to pad to p2c at 0.25 ns, 2.5 pF on the pad net and
       0.05 pF on p2c, against the pad with its driver on
     - 3.12% (fall), 2.03% (rise)
     - 10%

OpenSTA times c2p to p2c only as the chain through the bidirectional pin,
and only once ``sta::set_bidirect_inst_paths_enabled 1`` is set, so the chain
stands for the arc that the library leaves out. The disable group's
transition tables are written as the enable transitions, because the pad's
own slew under the 0.25 mS pull lies tens of ns past every slew index, so
padcheck compares them with its enable runs. A path from c2p_en through the
disable arc on to p2c is not claimed (signoff/pending). The hand decks of
tests/padhand.test also compare the c2p to pad arc of sg13g2_IOPadInOut16mA
at 0.1 ns and 1 pF, with the pin's own capacitance counted, within 1% or
1 ps of the table, and the c2p to pad delay of sg13g2_IOPadOut4mA at one
grid point came within 0.07% of a hand deck on both edges, which differ by
15% (tests/padlib.test).

Sign-off's reference check does not compare the pads, so the project compares
every delay and slew table with the kit's at each of its grid points inside
the kit's index, with no extrapolation, and the spec row pad_kit_median_pct
bounds the median at 25%. The disable arc is printed but kept out of the
total. The table below gives the medians at
typ_1p2V_3p3V_25C (run: ``tclsh bin/strandpi kitref``).

.. list-table::
   :header-rows: 1

   * - Arc
     - Points
     - Median error of the kit
     - Note
   * - sg13g2_IOPadIn pad to p2c
     - 288
     - 6.66%
     - the kit's cell_rise is 135% off (median), 101.7 ps at every pad slew
   * - sg13g2_IOPadOut4mA c2p to pad
     - 168
     - 4.19%
     - cell_fall up to +17.0%
   * - sg13g2_IOPadOut30mA c2p to pad
     - 168
     - 5.90%
     -
   * - sg13g2_IOPadInOut16mA c2p to pad
     - 168
     - 10.49%
     - 7.52% with the index taken as the external load
   * - sg13g2_IOPadInOut16mA enable
     - 168
     - 12.03%
     - 9.54% with the index taken as the external load
   * - sg13g2_IOPadInOut16mA disable
     - 168
     - 50.48%
     - printed, not in the total: the kit's disable tables do not vary with
       load and repeat their delays as transitions
   * - sg13g2_IOPadInOut16mA pad to p2c
     - 288
     - 6.13%
     - cell_rise as sg13g2_IOPadIn
   * - all but disable
     - 1248
     - 6.94%
     - 332 grid points lie outside the kit's index

9. Proof figures
================

Each pad has one bench, ``tclsh bin/strandpi proof --pad PAD``, which proves
the pad's nets of the CI sample (nets/ci_sample.tcl); with ``--nets all``, and
in the main job, it proves every net of the pad. The main job runs
signoff/strand_pi_release.toml, which includes the CI configuration and the
locked rows of inout16ma_p2c. The CI sample leaves that net out for its cost:
its unseen and pi runs alone took 106 s of wall time on 8 cores against 38 s
for in_p2c (run: ``tclsh bin/strandpi proof --pad PAD --nets all`` with the
references cached). Each allowance is max(5% of
the reference, 2 ps); an excess is the worst error over its allowance. The
path figures are plain percent of the ngspice path delay and judge the unseen
points of the written range. The table below gives each net's figures at
typ_1p2V_3p3V_25C (run: ``tclsh bin/strandpi proof --pad PAD --nets all``).

.. list-table::
   :header-rows: 1

   * - Net
     - interp_excess
     - pi_excess
     - stage_path_pct
     - pad_path_pct or p2c_path_pct
     - pad_slew_excess or wire_stage_excess
     - ngspice runs, dense grid
   * - out4ma_c2p
     - 0.707
     - 0.888
     - 8.53%
     - 9.50%
     - 0.005
     - 146, 336
   * - out30ma_c2p
     - 0.981
     - 0.715
     - 7.28%
     - 6.64%
     - 0.876
     - 137, 336
   * - inout16ma_c2p
     - 0.729
     - 0.691
     - 8.86%
     - 1.74%
     - 0.254
     - 127, 336
   * - inout16ma_c2p_en
     - 0.769
     - 0.744
     - 5.65%
     - none, judged to c2p_en
     - none
     - 137, 336
   * - in_p2c
     - 0.564
     - 0.711
     - none, the paths start at the pad pin
     - 4.31%
     - 0.874
     - 181, 624
   * - inout16ma_p2c
     - 0.565
     - 0.711
     - none, the paths start at the pad pin
     - 4.31%
     - 0.874
     - 181, 624

The pad_slew_excess of inout16ma_c2p is taken with c2p_en tied high in the
netlist (section 10). The worst points are given in the table below.

.. list-table::
   :header-rows: 1

   * - Net
     - Figure
     - Worst point
   * - out4ma_c2p
     - interp_excess
     - flip-flop rise slew, 659 um, 1.89 ns (3.53%, 6.01 ps)
   * - out4ma_c2p
     - stage_path_pct
     - c2p rise, 20.9 um, 0.0186 ns (7.65 ps)
   * - out4ma_c2p
     - pad_path_pct
     - pad pin rise, 1675 um, 0.0186 ns (156.1 ps)
   * - out30ma_c2p
     - interp_excess
     - flip-flop rise slew, 1544 um, 1.89 ns (4.91%, 6.91 ps)
   * - out30ma_c2p
     - stage_path_pct
     - c2p rise, 21.8 um, 0.0186 ns (4.39 ps)
   * - inout16ma_c2p
     - stage_path_pct
     - c2p rise, 21.4 um, 0.0186 ns (7.38 ps)
   * - inout16ma_c2p_en
     - interp_excess
     - c2p_en fall slew, 858 um, 1.89 ns (3.85%, 8.72 ps)
   * - in_p2c
     - pi_excess
     - driver rise delay, 22.2 um, 0.36 ns (4.73%, 1.42 ps)
   * - in_p2c
     - p2c_path_pct
     - sg13g2_buf_1 X rise, 207 um, 1.84 ns (7.62 ps)
   * - in_p2c
     - wire_stage_excess
     - flip-flop fall, 741 um, 2.65 ns (13.00%, 1.75 ps)

The out4ma bench also prints pi_delay_excess, the pi's driver delay alone,
0.343 (driver rise, 2471 um, 0.058 ns). Both planted faults must fail it: on
patched copies of the project the bench gave 14.10 under pi_swap and 7.59
under r_times_1000 (run: ``tclsh bin/strandpi proof --pad
sg13g2_IOPadOut4mA`` on each copy), and sign-off's faults check runs the same.

Every whole path runs on through the arc that reads its sink's slew, each
side at its own slews. A sg13g2_buf_1 sink is followed to its output X,
loaded with 23.4 fF, the second point of the cell's load index. At a
sg13g2_dfrbp_1 D the path ends at the arrival plus the setup requirement
(setup_rising, related pin CLK) that the kit's stdcell Liberty gives at the D
slew, with the clock pin's slew held at 18.6 ps, the first point of the
table's related-pin index. OpenSTA's side takes its own arrival and slew at
D, and the ngspice side the arrival and the 20/80 slew that stage.sp
measured there. The setup value itself is read from the library, so only its
change with the D slew enters the error. A D slew outside the table's index
leaves that path unjudged: its row prints inf, which sign-off takes as no
value and fails, while the other rows are still printed. A path through the
pad ends at the pad pin, and the path to the pad's c2p pin is judged at that
pin. OpenSTA times both sink cells with the kit's stdcell Liberty. The table
below gives the worst whole path of each sink pin (run: ``tclsh
bin/strandpi proof --pad PAD --nets all``).

.. list-table::
   :header-rows: 1

   * - Net
     - Sink pin
     - Worst path error
     - Worst point
   * - out4ma_c2p
     - sg13g2_dfrbp_1 D, with setup
     - 2.81%
     - fall, 23.9 um, 0.0186 ns (5.78 ps)
   * - out30ma_c2p
     - sg13g2_dfrbp_1 D, with setup
     - 2.23%
     - fall, 21.8 um, 0.0186 ns (4.17 ps)
   * - in_p2c
     - sg13g2_dfrbp_1 D, with setup
     - 2.67%
     - rise, 741 um, 0.36 ns (6.09 ps)
   * - in_p2c
     - sg13g2_buf_1 A, to X
     - 4.31%
     - rise, 207 um, 1.84 ns (7.62 ps)

The setup term was checked once against OpenSTA's own setup check
(tests/setup.test). A lone flip-flop with its data port at 300 ps and its
ideal clock at 18.6 ps gives OpenSTA's library setup time of 202.55 ps on
the rise and 216.31 ps on the fall, and the kit's lookup gives the same
within 0.01 ps. The other edge's table and swapped axes both miss by more
than 5 ps.

The p2c paths start at the pad pin, so they are judged as p2c_path_pct, at
10% of their own delay, at every unseen point of the written range outside
their own left-out band (section 4). The points inside the band are listed, not
gated: the worst is 202.2% (6.22 ps, sg13g2_buf_1 rise, 147 um, 1.14 ns). The
wire stage, OpenSTA's delay from the p2c pin to each sink pin against
stage.sp, is judged at every point of the written range, the band included,
as wire_stage_excess within max(5%, 2 ps). OpenSTA's arrivals at the sink
pins themselves, from the pad pin, are within 0.0 to 9.9 ps of stage.sp over
path delays from -558 ps to +1828 ps at the 192 items of the written range
(run: ``tclsh bin/strandpi proof --pad sg13g2_IOPadIn``). A second
simulation written apart from the project's decks found OpenSTA with a 5 um
ladder of in_p2c within 0.1 to 8.5 ps of ngspice over path delays from
-351 ps to +1596 ps. inout16ma_p2c gives the same figures within 0.01 ps
under the main job.

pad_path_pct times the whole path from the buffer's input through the written
view and the pad to its pad pin at 0.5 pF, with the project's pad Liberty,
against the stage.sp run of the same point, which holds the pad and its load.
OpenSTA's pad delay is short on the rise, by up to 156 ps on out4ma_c2p,
because the pad's table was made with a straight ramp and the c2p waveform
has a slow tail (section 4). The c2p_en net is judged up to the c2p_en pin;
its whole path through the three-state arcs has no ngspice run yet.

The points outside the written range are judged and listed, not gated. Both
c2p nets are written from 20 um, so nothing lies below them. Above the range
the worst path of out4ma_c2p is 12.15% (pad pin rise, 3953 um, 0.058 ns), and
the bench runs the failing length 1953 um again at both end slews, 10.30%
(pad pin rise, 0.0186 ns). out30ma_c2p ends at the pi's reach, and above it
the worst path is 9.77% (pad pin rise, 3953 um, 0.058 ns). Above both ranges
the flip-flop path was the
worst (13.49% and 19.09%) before it ran on through the setup term, which adds
the setup requirement to both sides and so to the delay that 10% is taken of.
For both p2c
nets the worst path above the range is 162% (flip-flop rise, 1616 um, 1.81
ns), where the path delay is near zero, and the failing length 858 um misses
on the wire stage (1.12). The bench prints the critical sink, the one with the
largest Elmore delay, at every reference length: the pad pin for the c2p nets,
and for the p2c nets sg13g2_buf_1 at 20 um and the flip-flop from 104 um on.

Every bench writes the error histograms of its pad, build/report/PAD.CORNER.hist.txt
and build/report/PAD.CORNER.hist.png (gnuplot, pngcairo). They hold the
absolute error of every judged figure at every unseen point, over all the
nets the bench proves: interp and pi as multiples of max(5%, 2 ps) with the
bound at 1, the paths in percent with the bound at 10, the pad pin slew and
the p2c wire stage against max(5%, 2 ps), and OpenSTA's slews at the net's
pins, which gate nothing. Each bin holds its upper edge, so a figure at the bound
is counted left of the bound mark, and the last bin holds everything above
twice the bound.

10. What is claimed through OpenSTA
===================================

The kit claims OpenSTA's delays through its written views, and the slew at
the pad pin where a whole path ends. Every claim holds for a straight ramp
at the path's start, which is the driver's input, or the pad pin for the p2c
paths and the wire stage, because the decks drive those pins with such ramps
(section 5). The table below lists each claim and the row that judges it
against ngspice.

.. list-table::
   :header-rows: 1

   * - Claim
     - Row
     - Bound
   * - Delay from the driver's input to every sink, on through the sink's
       reading arc, both edges
     - stage_path_pct
     - 10% of the path delay
   * - Delay from the driver's input through the view and the pad to its pad
       pin, both edges
     - pad_path_pct
     - 10% of the path delay
   * - Slew at the pad pin at the end of that path, both edges, at 10/90
     - pad_slew_excess
     - max(5%, 2 ps)
   * - Delay from the pad pin through the receiver and the view to every sink,
       on through its reading arc, outside the left-out band of pad slews
     - p2c_path_pct
     - 10% of the path delay
   * - Delay from the p2c pin to every sink pin, at every pad slew
     - wire_stage_excess
     - max(5%, 2 ps)

Other input edges of the same slew are not covered. With a core cell's edge
at the buffer's input, the rising path to the pad pin of out4ma_c2p fails the
10% bound at the top of its written range. The receivers of sg13g2_IOPadIn
and sg13g2_IOPadInOut16mA trip well below 50% of the pad swing, where the p2c
arcs are timed, so a p2c path delay depends on how the pad pin approaches its
rail. A pad edge of another shape with the same 10/90 slew, such as another
chip's output driver or an RC edge, moves a p2c path far past 10%, and such
paths fail the bound on both edges. The Liberty tables, made with ramps,
cannot carry that dependence, and the benches drive the pad pin only with
those ramps.

The pad pin's slew is the pad arc's own table value at a load inside its
index (0.5 pF external), reached through OpenSTA's c2p slew. The table below
gives pad_slew_excess of each net that ends at a pad pin, at
typ_1p2V_3p3V_25C (run: ``tclsh bin/strandpi proof --pad PAD``).

.. list-table::
   :header-rows: 1

   * - Net
     - pad_slew_excess
     - Worst point
   * - out4ma_c2p
     - 0.005
     - pad pin rise, 1616 um, 1.264 ns (0.02%, 0.14 ps)
   * - out30ma_c2p
     - 0.864
     - pad pin fall, 72.8 um, 0.0186 ns (4.32%, 37.9 ps)
   * - inout16ma_c2p
     - 0.254
     - pad pin rise, 2947 um, 0.0963 ns (1.27%, 4.5 ps)

The figure of inout16ma_c2p is taken with c2p_en tied high in the netlist.
With c2p_en driven from logic and held high by set_case_analysis, as on a
chip, OpenSTA keeps the larger of the slews of the c2p to pad and c2p_en to
pad arcs at the pad pin.

tests/padslew.test works the figure by hand at the first unseen point of
the inout16ma_c2p written range. There OpenSTA's pad pin slew equals the
pad table interpolated at OpenSTA's own c2p slew and 0.6779 pF (350.15 ps
rise, 482.89 ps fall), and misses the table at the 0.5 pF external load
alone. stage.sp's pad pin slew lies within 1.3% of the table at the c2p slew
that ngspice measured (354.33 ps against 350.02 ps rise).

OpenSTA's own slews at a net's driver pin and sink pins are not claimed.
They are a property of OpenSTA 3.1.0's delay calculators, not of the kit's
models, whose own slews are claimed and gated in ngspice (interp_excess and
pi_excess). A sink slew matters to timing only through the arc that reads
it, and every whole path runs on through that arc (section 9).

OpenSTA's slews from the written views were compared with stage.sp at the
unseen points of each written range, under every delay calculator of OpenSTA
3.1.0 on the NLDM libraries, and under the two calculators that read CCS on a
library with the project's CCS driver tables. Each pin's slew is taken at its
own library's thresholds on both sides. The table below gives the worst slew
error of each route as sta_slew_excess, over max(5%, 2 ps) (run: ``tclsh
bin/strandpi routes --pad PAD``).

.. list-table::
   :header-rows: 1

   * - Libraries
     - Calculator
     - out4ma_c2p
     - out30ma_c2p
     - inout16ma_c2p
     - inout16ma_c2p_en
   * - NLDM
     - dmp_ceff_elmore
     - 4.97
     - 5.57
     - 5.23
     - 4.94
   * - NLDM
     - ccs_ceff, prima
     - 4.97
     - 5.57
     - 5.23
     - 4.94
   * - NLDM
     - dmp_ceff_two_pole
     - 7.45
     - 8.74
     - 8.33
     - 8.21
   * - NLDM
     - arnoldi
     - 6.68
     - 9.65
     - 12.33
     - 11.99
   * - NLDM
     - lumped_cap
     - 7.38
     - 11.14
     - 10.79
     - 10.62
   * - CCS
     - ccs_ceff
     - 4.91
     - 5.57
     - 5.13
     - 4.94
   * - CCS
     - prima
     - 14.85
     - 33.50
     - 15.31
     - 12.28

ccs_ceff and prima fall back to dmp_ceff_elmore without CCS tables. Under
dmp_ceff_elmore the worst point of every net is the rising slew at the pad's
core pin (out4ma_c2p -24.8% at 77.2 um and 0.369 ns), and the best point of
each net still misses by 2.25 (inout16ma_c2p) to 3.56 (out4ma_c2p) times its
allowance. The c2p capacitance of section 3, smaller than the whole-swing
charge, makes OpenSTA's c2p slew faster still, from a worst of -21.3% with
the whole-swing value. Three causes were measured on out4ma_c2p.

* OpenSTA hands a slew to a library with other thresholds as a ramp. Under
  every calculator the c2p slew is the 20/80 slew times exactly 80/60
  (tests/sta.test, run-16), where the c2p waveform of stage.sp gives 1.376 to
  1.554 at the same points (1.373 to 1.697 over the other three nets). That
  alone puts the c2p slew 3% to 14% low. No calculator measures a load pin at
  its own thresholds.
* dmp_ceff_elmore gives the buffer's rising slew -12.7% to -5.5% off the
  same ladder with linear sink pin capacitors, where the falling slew holds
  within 7.6%. Against those linear pins the route's worst is still the c2p
  rise, -21.5%.
* The c2p pin's late charge (section 3) makes the real rising edge slower
  than any single pin capacitance gives. Against stage.sp the driver's rising
  slew is -20.1% to -7.5% off. OpenSTA 3.1.0 uses no receiver capacitance: the
  groups change no result of any calculator, in the pin or in the timing group
  (tests/sta.test, run-19).

The kit's OpenSTA script (sta/stages.tcl) sets dmp_ceff_elmore. ccs_ceff with
the CCS tables does better on out4ma_c2p and out30ma_c2p, but it misses at
every point of every net and needs the renamed library copy of section 7, so
the route is left as it is.

11. Open items
==============

signoff/pending lists every part of the specification not built yet and every
known miss: the other five corners, pruning, the Elmore bound row, SDF,
crosstalk and the second metal stack, the long ends of the written ranges,
the left-out bands of pad slews of the two p2c nets, the c2p_en path through
the three-state arcs and the path through the disable arc on to p2c, the
library characterised with the measured c2p edge, the paths driven by input
edges other than a straight ramp (section 10), the p2c load below the pad
index, the unbounded ngspice crawl, and sign-off's logic check of the
released bidirectional pad.
