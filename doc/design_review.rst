.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and how each is covered
.. ---------------------------------------------------------------------------

=======================
strand-pi design review
=======================

1. Plan review
==============

The plan went through a design review before design work, and revision 2
took in each finding, worked as a concrete case on the kit. The table below holds those findings as
this project has met them. Severity is the reviewers'. Where the work changed
the fix, the new fix is given with the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - DR-1
     - critical
     - OpenSTA 3.1.0 keeps an R_NET under the rising edge only, so a falling
       edge sees no wire (buf_4 on 1000 um of Metal3: -21% driver delay).
     - Every view is a D_NET. The reduced view holds the pi and one resistor a
       load.
     - tests/flow.test flow-2.1 and flow-2.2: reduced view within 1% of the
       full ladder D_NET in OpenSTA, both edges, at 20 um and at the reach.
   * - DR-2
     - major
     - pi.sp added the sink pin capacitances a second time.
     - pi.sp takes exactly the record's c_near, r_pi and c_far.
     - flow-3.1: pi.sp within 1% of the ladder with linear sink pins at
       1000 um, both edges, delay and slew. flow-3.2: pi.sp and stage.sp agree
       on a lumped load.
   * - DR-3
     - critical
     - Whole paths timed with the shipped pad tables are 21% off at 20 um.
     - strand-pi writes its own Liberty of the four pads (padlib.tcl), which
       OpenSTA reads in place of the shipped sg13g2_io Liberty. The whole path
       to the pad pin is the spec row pad_path_pct.
     - pad_path_pct and stage_path_pct in sign-off. Sign-off's liberty, arcs
       and logic checks judge the pad Liberty (54 of 54 arcs items pass with
       sg13g2_buf_8 added).
   * - DR-4
     - major
     - A 5 pF pad load exceeded max_capacitance and hid the pi_swap fault.
     - The pad pin carries 0.5 pF.
     - Sign-off faults pi_swap and r_times_1000, both caught on delay by
       pi_delay_excess (14.10 and 7.51).
   * - DR-5
     - critical
     - The pi misses the driver slew on long lines.
     - The pi is scanned against the full ladder at all 48 dense lengths and
       both end slews. It also misses at short lengths (see AR-9), so it serves
       a window, frozen in nets/ci_grid.tcl with the lengths that bracket it.
     - flow-4.1: the pi passes at the frozen reach and fails at the next dense
       length.
   * - DR-6
     - major
     - One lumped capacitor a pruned branch loses the branch shielding.
     - Not built. Pruning stands in signoff/pending (plan:prune) with its rule.
     - None yet.
   * - DR-7
     - critical
     - CI budget: faults re-picked the grid and missed the cache.
     - Frozen grid and reach, content-hash cache with every include expanded.
     - flow-4.2: the clean trend still picks the frozen grid. The pool prints
       hits, misses and wall time per stage.
   * - DR-8
     - major
     - The cache key hashed the deck text only.
     - The key expands every include, drops paths, and adds the kit and
       ngspice versions.
     - tests/pool.test: a changed include misses the cache, a copy in another
       folder hits it. Two pools on one key run ngspice once, the second
       reading what the first stored (pool-9.1 and 9.2).
   * - DR-9
     - major
     - Runs had no count bound.
     - Every deck sets a maximum step and .options delmin. ngspice 45 resets
       delmin to 1e-11 of the maximum step, so a run that crawls is bounded
       only by the sign-off bench's time-out. A run that stalls stops with
       "Timestep too small" and fails. The pool adds a measure of the last
       time point to every deck and fails a run that ends short of its stop.
     - tests/pool.test: a stalling deck fails and is not cached; a buffer deck
       stopped on a half step fails on "Timestep too small" (pool-7.1), and an
       end time short of the stop fails (pool-7.2 to 7.8). tests/deck.test
       deck-4.7: stage and pi decks at 5000 um reach their stops at both end
       slews. The crawl stays open in signoff/pending (plan:run_bound).
   * - DR-10
     - major
     - Pad decks aborted, and sub! floated.
     - The project pad netlist sets tt = 0 on the antenna diodes and ties sub!
       to iovss in sg13g2_SecondaryProtection.
     - tests/netlist.test and the pad smoke runs in tests/deck.test.
   * - DR-11
     - major
     - c2p_en has no pad crossing on disable. The allowance collapsed for
       negative delays.
     - Allowance max(5% of abs(reference), 2 ps). The c2p_en arcs follow
       three_state_enable and three_state_disable, with the released pad held
       at the other rail by a 0.25 mS pull; disable ends at a 10% move of the
       pad, and a pad that never moves fails its run. Both c2p levels and
       both edges give the four values. The net judged up to c2p_en is not
       built (plan:net:inout16ma_c2p_en).
     - tests/proof.test: negative reference, 5.01% and 4.99%, 2.01 ps and
       1.99 ps. tests/padhand.test: the four c2p_en values against a hand
       deck. tests/padlib.test: a pad that stays driven fails.
   * - DR-12
     - major
     - Views would have been written at corners that sign-off does not judge.
     - Views are written only at the configuration's corners.
     - flow-4.3.

2. Review of the changes
========================

The work changed the plan in four places: the reduced view (moments kept
exactly, near sinks hung from the driver pin), the trend (always the reduced
view), a slew row, and piece lengths written as L or L-N. The changes went
through the same review, by a reviewer that had only the specification, the
plan and the changes, and worked cases through them with OpenSTA and ngspice.
AR-1 to AR-8 are its findings, and AR-9 to AR-16 were found while building.
The table below lists them and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - AR-1
     - major
     - A near sink's resistor carried its whole delay into its own pin
       capacitance, which OpenSTA takes from Liberty (D pin 2.65 fF on fall
       against 1.72 fF measured): +3.3% against the full ladder at the reach.
     - The capacitance that would sit on the driver pin moves onto the near
       pins, and the near resistors are sized on it. The moments are still
       kept exactly.
     - flow-2.2 passes at the reach (3125 um). tests/spef.test spef-1.1 checks
       the kept moments and Elmore delays.
   * - AR-2
     - critical
     - OpenSTA's slews miss ngspice by 12 to 14% (driver pin, long lines),
       from its own driver model, with either view.
     - Every delay calculator of OpenSTA 3.1.0 was measured on the written
       views, on NLDM and on the project's own CCS driver tables, and none
       holds the slews at any unseen point (datasheet section 10). The kit
       sets dmp_ceff_elmore and claims OpenSTA's delays and the pad pin's
       slew at the end of a path, and not OpenSTA's slews at the net's
       pins, which the plan's revision 3 takes as a measured property of the
       tool (RR-3). On the present written range ccs_ceff with CCS tables
       gives 3.04 against 4.25 on out4ma_c2p, and still misses at every
       point.
     - ``strandpi routes`` prints each route's worst slew. The proof bench
       prints sta_slew_excess at every run.
   * - AR-3
     - major
     - OpenSTA turns a 20/80 slew into the pad's 10/90 by the factor 80/60, and
       the real ratio is 1.44 to 1.61.
     - None within OpenSTA 3.1.0. Every calculator scales by exactly 80/60,
       and none measures a load pin at its own thresholds. stage.sp measures
       the c2p slew at 10/90, as the pad's Liberty reads it.
     - tests/sta.test run-16 (the 80/60 factor under every calculator).
       ``strandpi routes`` prints the waveform's ratio (1.415 to 1.553 on
       the written range).
   * - AR-4
     - critical
     - The shipped buf_4 Liberty is slower than ngspice on the kit netlist, so
       stage_path_pct failed (27% at first).
     - strand-pi characterises sg13g2_buf_4 itself (lib/strandpi/charlib.tcl)
       and OpenSTA times the driver with that library. Sign-off judges it with
       its liberty, arcs, logic and reference checks.
     - Sign-off arcs and reference checks. stage_path_pct passes.
   * - AR-5
     - critical
     - Past the pi's reach OpenSTA reduces the ladder to the same pi, and the
       path to the near flip-flop misses (+12.2% at 3953 um, 0.096 ns).
     - No view is written past the reach. The written range now ends at
       1953 um (AR-13). The range above stands in signoff/pending with its
       measured error.
     - The bench prints left_out_path_pct at every run.
   * - AR-6
     - minor
     - pi_swap no longer reaches the SPEF, whose elements come from y1, y2
       and y3.
     - No change. pi_swap is a fault of the record, which pi.sp reads, and
       pi_excess catches it. The SPEF solve is held by spef-1.1 and flow-2.
     - Sign-off fault pi_swap.
   * - AR-7
     - minor
     - A piece of length L-50 has -30 um at L = 20 um.
     - The net reader evaluates each piece at the shortest length.
     - tests/ladder.test ladder-2.9.
   * - AR-8
     - minor
     - OpenSTA 3.1.0 crashes with no message on an arrival query before any
       timing.
     - sta/stages.tcl times each slew first. The runner fails on a non-zero
       exit and on any missing result line.
     - tests/sta.test.
   * - AR-9
     - major
     - Found while building: the pad's c2p pin draws much of its charge after
       its own 50% point, so no lumped capacitance holds driver delay and slew
       at once (20 um: 25 fF meets delay, 45 fF slew). pi_excess misses below
       1373 um.
     - The pi serves its measured window only. Below it the coarse ladder is
       written, which stage_path_pct judges.
     - strandpi grid prints the pi figure at every dense length.
   * - AR-10
     - critical
     - Found while building: with a 50 ps maximum step, ngspice misread a 55 ps
       driver slew as 70 ps.
     - Stage and pi decks use a 5 ps maximum step.
     - tests/flow.test flow-1.2: every measure of the 20 um stage at 5 ps lies
       within 0.5 ps of a 2 ps run.
   * - AR-11
     - major
     - Found while building: with CCS tables in the project's buffer Liberty,
       OpenSTA 3.1.0 looks up VDD in the library that the cell is linked to,
       the shipped sg13g2_stdcell, and stops with error 1700 under
       ccs_ceff.
     - The signed-off Liberty stays NLDM. The CCS tables go into a study
       library, which ``strandpi routes`` reads after a copy of it that is
       read first under its own library name.
     - ``strandpi routes`` (routes ccs ccs_ceff and ccs prima).
       tests/charlib.test charlib-ccs-1 to charlib-ccs-5 and charlib-run-1.1.
   * - AR-12
     - minor
     - Found while building: the receiver capacitance that would model the
       c2p pin's late charge is not used by OpenSTA 3.1.0.
     - No change. The groups, in the pin or in the timing group, change no
       result of any calculator.
     - tests/sta.test run-19.
   * - AR-13
     - critical
     - Found while building: proof points at the fastest input slew showed
       stage paths 12.2% off at 20 um (OpenSTA takes the c2p pin as a linear
       40.4 fF), and the new whole path to the pad pin 11.3% off at 3125 um
       (the pad's table meets the slow tail of the c2p waveform).
     - Views are written only over the longest run of dense lengths where
       every stage and pad path holds 10% at both end slews, frozen with the
       grid (236 um to 1953 um at typ). Both ends stand in signoff/pending
       with their errors. The kit's own c2p capacitance was already 39.2 fF,
       so the measured pin capacitance was no fix.
     - ``strandpi grid`` prints the path figure at every dense length. The
       bench prints left_out_path_pct and left_out_short_path_pct. The short
       end holds 16 proof points, and flow-6.1 counts the written views.
   * - AR-14
     - major
     - Found while building: pin decks at a 20 ps step put the rising c2p
       charge 3.8% low (39.47 fF against 40.36 fF at 1 ps).
     - Pin decks step at 5 ps, within 0.04% of 2.5 ps.
     - tests/pincap.test.
   * - AR-15
     - major
     - Found while building: sign-off's logic check pulls the released
       bidirectional pad for about 1.4 time constants of its 0.18 pF pin
       (48 uS for 5.2 ns, or 3.52 uS for 72 ns), which charges it to 2.45 V
       only.
     - No change to the design. The item stands as a tool row in
       signoff/pending, and an own test holds the same pull for 1 us a phase.
     - tests/padlogic.test.
   * - AR-16
     - minor
     - Found while building: ngspice 45 stops some pad to p2c runs with
       "Timestep too small" at the end of a slow falling pad ramp, so the
       refine of both p2c arcs stops at 12 slew points, 1.04 and 1.05 of half
       the bound.
     - No retry and no default. The grids stay at 12 slew points, 0.52 of the
       full bound, and the item is listed (plan:pad_grid:p2c).
     - ``tclsh bin/strandpi refine --most 16`` reproduces the stop.

3. Cases from the second review
===============================

The four cases below came from a second reading of the plan. The table gives
the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 48

   * - Case
     - Failing case
     - Outcome
     - Fix, or where it stands
   * - 1
     - The SDF delay depends on an input slew that the net file never gives.
     - not built
     - The SDF view is not written yet. Its rule (a required input slew per
       corner, recorded in the SDF, and a failure when OpenSTA's slew differs)
       stands in signoff/pending (plan:sdf).
   * - 2
     - The reduced view needs a negative resistor for a sink near the driver.
     - fixed
     - A near sink hangs from the driver pin and c2, R and c1 are solved to
       keep the moments (spef-1.1, spef-1.3, flow-2).
   * - 3
     - One length cannot select the model for an integrator's own net.
     - fixed
     - Net files name the pieces that scale (L or L-N). ``strandpi net``
       matches a design net file piece by piece to the shipped net it
       follows, takes L from the scaled pieces, and refuses a net whose
       driver, pad, sinks, layers, widths, vias or branch shape differ, an L
       outside the written range and an unjudged corner (tests/net.test,
       net-2 and net-3).
   * - 4
     - Beyond the pi's reach, no row judges the slew that the SPEF gives.
     - not claimed
     - No view is written past the reach. OpenSTA's slews from the written
       views still miss stage.sp by up to 21.3% under the kit's route, at
       every unseen point, from its driver model, its 80/60 conversion and the
       c2p pin's late charge (AR-2, AR-3, AR-12). The figure is printed and
       not claimed, and the paths run on through the arc that reads it
       (section 6, RR-3).

4. Review of the pad Liberty changes
====================================

Building the pad Liberty changed the plan in ten places: the pad Liberty and
its grids, the three-state definitions, OpenSTA reading the project's pad
Liberty, the pin capacitance definition, more proof points, the pad_path_pct
row, the written range, the kit comparison, the smoke runs and a tool row. The
changes went through the same review, by one reviewer that had only the
specification, the plan and the list of changes, and worked cases with
OpenSTA on copies of the kit's Liberty (no ngspice). The table below lists the
findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - CR-1
     - major
     - Disable transition tables that hold the pull's swing become the pad
       slew of every path, since OpenSTA keeps the largest slew of all arcs
       into a pin (39.2 ns at 4 pF against 1.22 ns).
     - The disable group holds the enable transitions of the same point. The
       pull's swing is still measured, as proof that the pad left its rail.
     - tests/readers.test readers-sta-2 (pad slew on the c2p path equals the
       driven tables at 4 pF). tests/padlib.test padlib-text-3.1.
   * - CR-2
     - major
     - The c2p pin's whole-swing 40.4 fF makes OpenSTA about 10 ps slow at
       20 um; the charge to its 50% point is 27.4 fF (rise) and 29.6 fF
       (fall).
     - Measured, not adopted. With those values in the pad Liberty the path
       scan holds from 20 um (3.25%) but fails from 1544 um (10.35%) on the
       pad path, against 236 um to 1953 um now, and sign-off's capacitance
       check would have to be declared as differing for every cell. The
       Liberty keeps the whole-swing charge, as sign-off measures it.
     - A path scan on a copy of the pad Liberty with the 50% values
       (datasheet section 3).
   * - CR-3
     - major
     - The pad's table assumes a straight input ramp and reads the RC
       tail of c2p short.
     - Not done. ``[models] waveform`` would apply to the buffer's arcs as
       well, and the c2p waveform changes with length, so no single edge
       shape fits. The long end above 1953 um is left out and listed.
     - The bench measures the failing length 2197 um again at every run.
   * - CR-4
     - major
     - Edge midpoints near half the bound can sum to more than the bound at a
       cell centre.
     - Already covered: the refinement judges cell centres as well as edge
       midpoints (charlib::midpoints, kind centre).
     - tests/charlib.test, the midpoint and blame tests.
   * - CR-5
     - major
     - A midpoint where ngspice stops could be the point that sign-off
       simulates between grid points.
     - No retry and no default. Sign-off's decks use their own options and
       all 45 of its arcs items pass. The stop is listed (AR-16,
       plan:pad_grid:p2c).
     - Sign-off arcs check at every CI run.
   * - CR-6
     - major
     - The c2p pin would load the driver with 39.2 fF in the ladder, 40.4 fF
       in OpenSTA and 40.6/43.1 fF through the shipped ranges.
     - No change needed. The ladders take the measured 40.37 fF, OpenSTA
       reads the project's pad Liberty (40.36 fF, no ranges) and not the
       shipped one.
     - tests/pincap.test pincap-5.1. Sign-off capacitance items (40.34 to
       40.35 fF).
   * - CR-7
     - major
     - Only the Out4mA path to its pad pin is timed; the p2c paths cross
       zero delay near a 0.49 ns pad slew.
     - Every c2p net is now timed to its pad pin. The p2c paths are judged
       in plain percent, and with their left-out bands they are written
       from 20 to 763 um (section 6, RR-2).
     - The out30ma and inout16ma benches; ``strandpi grid`` on both p2c
       nets.
   * - CR-8
     - critical
     - The plan's run times put CI near 59 minutes on 2 cores.
     - The refined index is recorded in padlib.tcl, so CI runs no search.
       CI was measured on a fresh clone on 2 cores.
     - ``.ci/run`` on a fresh clone, with its wall time in the closing line.
   * - CR-9
     - minor
     - The kit's disable tables repeat their delays as transitions and do
       not vary with load.
     - The disable arc is printed but kept out of the total median (6.49%
       without it).
     - tests/kitref.test kitref-compare-5.1.
   * - CR-10
     - major
     - ``step_ns`` could lengthen sign-off's pull on the released pad.
     - Tried: step_ns = 500 lengthens the pull to 360 ns and weakens it to
       0.704 uS, and the pad again reads 2.449 V. The check keeps the product
       of pull and time fixed, so the tool row stays.
     - tests/padlogic.test.
   * - CR-11
     - minor
     - Smoke runs at the least load never reach the 10 pF disable runs.
     - Smoke runs take the four corners of every arc's index.
     - ``strandpi smoke`` in tests/run.
   * - CR-12
     - minor
     - No proof point lay in the end intervals of the written range, and the
       listed failing lengths were frozen figures.
     - One length inside each end (298 um and 1777 um) joins the proof
       points, and the bench runs the failing lengths beside the range again.
     - tests/refnet.test ends-1 to ends-3 and frozen-1.

5. Review of the net changes
============================

Building the other five nets changed the plan in nine places: the net files,
pad drivers in stage.sp and pi.sp, the pad-slew sweep with the pad Liberty read
first, the pull on a released pad pin, the whole-path measure near zero delay,
the critical sink, the histograms, the CI sample and the grids. The changes
went through the same review, by one reviewer that had only the
specification, the plan and the list of changes, and worked cases with
ngspice and OpenSTA on the kit's own files. The table below lists the findings
(NR for net review) and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - NR-1
     - critical
     - The ratio of ngspice to trend has a pole where a p2c delay crosses
       zero: at 300 um, +9.04 ps at 0.6 ns and -129.47 ps at 1.2 ns with the
       trend 4 ps low give -84.4 ps at 0.9 ns against -57.05 ps.
     - A quantity whose trend is not positive at every reference point is
       interpolated as the difference of ngspice and trend. in_p2c went from
       interp_excess 11.87 to 0.52.
     - tests/refnet.test interpolant-1 to interpolant-5 (the case above).
   * - NR-2
     - critical
     - A whole-path figure taken of max(path delay, 20 ps) passes a 20%
       error on a 9 ps path; the floor is no measured wider bound.
     - The floor is dropped and the path figure is plain percent. A p2c
       path changes sign between the end slews at every length (+61 ps at
       0.12 ns, -810 ps at 3.5 ns at 20 um), so it passes zero inside the
       index, where no nonzero error holds 10%. The path scan fails such a
       length. in_p2c and inout16ma_p2c were written nowhere until the p2c
       scan of RR-2 (section 6) left the band around zero delay out per path.
       Their interpolant and pi are judged throughout.
     - tests/refnet.test zero-1 and zero-2, tests/proof.test path-4 and
       path-5; ``strandpi grid`` on both p2c nets.
   * - NR-3
     - major
     - The end slews are where a p2c path holds 10% most easily; the index
       slews near the crossing gave 127% at 186 um and 612% at 965 um.
     - Covered by NR-2: a sign change between the end slews fails the
       length, wherever the crossing lies.
     - ``strandpi grid`` on in_p2c (every length fails).
   * - NR-4
     - major
     - Below the pi window (1221 um for inout16ma_c2p) the pi misses on
       driver slew with the real c2p pin.
     - No change. Below the window the full ladder D_NET is written, never
       the pi, and OpenSTA on it is judged by stage_path_pct.
     - The benches: stage_path_pct over the written range.
   * - NR-5
     - major
     - The whole path from c2p_en through the three-state arcs to the pad
       pin is never run in ngspice.
     - Not done; the net is judged up to the c2p_en pin as DR-11 set. The
       path is listed as plan:path:inout16ma_c2p_en:pad.
     - signoff/pending.
   * - NR-6
     - major
     - The new benches have no sdf_path_pct, prune_excess or elmore_bound
       rows.
     - Those parts are built for no net yet, and stand as plan:sdf,
       plan:prune and plan:elmore_bound.
     - signoff/pending.
   * - NR-7
     - major
     - sg13g2_buf_8's Liberty needs sign-off's checks and a Yosys mapping.
     - It is a [library] cell, so sign-off reads it, compares it with the
       kit's tables and runs its arcs. Yosys maps it in the readers test.
     - tests/readers.test readers-yosys-1; sign-off liberty, arcs and
       reference checks.
   * - NR-8
     - major
     - The plan's CI budget does not hold 59 proof points a net.
     - CI was measured on a fresh clone on 2 cores with the five sample
       nets: 31 min 47 s (commit fe878f7). The 59 points are the plan's 24
       and the short-end, lower-half and range-end points that AR-13 and
       CR-12 added.
     - ``.ci/run`` with its wall time in the closing line.
   * - NR-9
     - minor
     - The critical sink of in_p2c is buf_1 A below about 66 um and the
       flip-flop above, so one sink a net is wrong.
     - The bench prints the critical sink at every reference length.
     - tests/reduce.test reduce-2.1 to reduce-2.7.
   * - NR-10
     - minor
     - A figure exactly at the bound passes but was drawn right of the
       bound mark.
     - Each bin holds its upper edge, so the bound falls in the last
       passing bin.
     - tests/histogram.test.
   * - NR-11
     - minor
     - Which Liberty is read first holds for the whole OpenSTA session, so
       c2p and p2c nets in one session would scale one group by 4/3.
     - Each net is timed in its own session (refnet::trend), with the pad
       Liberty first only for a pad driver.
     - tests/sta.test liberty-2.
   * - NR-12
     - minor
     - Grids exist at typ_1p2V_3p3V_25C only.
     - Sign-off judges typ_1p2V_3p3V_25C only, so no view is written at
       another corner; the corners stand as plan:corner rows.
     - signoff/pending.

The reference grid also gained a rule that came out of the new nets. The
trend picked 20 um and 477 um for out30ma_c2p and nothing between, and
interp_excess missed at 97.7 um (1.23). Every reference interval wider than a
factor of 10 now takes the dense length nearest its log middle, which adds
92.1 um to out30ma_c2p and to out4ma_c2p (tests/refnet.test split-1 to
split-4).


6. Second round of the plan review
==================================

Revision 3 of the plan settled what the kit claims through OpenSTA once the
first release's pads and nets were built at the typical corner. One reviewer
that had no part in it got the specification and the whole plan, and worked
cases by reading. The table below lists the findings (RR for revision
review) as this project has met them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - RR-1
     - critical
     - Sign-off's arcs check puts the index on the pad pin as an external
       capacitor, while OpenSTA adds the bidirectional pad pin's own
       0.178 pF to the load of its own driver. Tables made with the index as
       external load put OpenSTA's pad pin rise slew of
       sg13g2_IOPadInOut16mA about 12% above ngspice at 0.5 pF.
     - Every arc into a bidirectional pin is characterised with the index
       as the total net capacitance: each run loads the pin with the index
       less its own capacitance, and an index below that fails. Sign-off's
       arcs items of those arcs then stand as 'tool:' rows in
       signoff/pending, with what was seen.
     - tests/padlib.test padlib-load-1 to padlib-load-3; tests/padhand.test
       padhand-drive-1 to padhand-drive-3 and the enable and disable hand
       decks, each at one grid point with the pin's capacitance counted.
   * - RR-2
     - major
     - A p2c path judged against 10% of the sum of its arc delays'
       magnitudes widens the bound per point with no cap.
     - p2c paths are judged at 10% of their own delay (p2c_path_pct). The
       grid scans each p2c net at every pad-slew index point and freezes,
       per length, the band of pad slews around the zero crossing where a
       path misses; points in the band are listed, not gated. The wire
       stage from p2c to each sink is judged at every point, the band
       included, within max(5%, 2 ps) (wire_stage_excess). Both p2c nets
       are written from 20 to 763 um.
     - The in bench in CI and the inout16ma bench of the main job
       (p2c_path_pct 5.98% and 5.97%, wire_stage_excess 0.872); the bands
       and the long ends in signoff/pending; tests/refnet.test band-1 to
       band-7, tests/proof.test net-2, band-at-1 to band-at-5, in-band-1,
       in-band-2, wire-1 and wire-2.
   * - RR-3
     - major
     - With OpenSTA's sink slews unclaimed, no row times the arc that reads
       them (sg13g2_buf_1 moves about 14 ps for a 20% slew error).
     - Every stage and p2c path runs on through its sink's reading arc: to
       a sg13g2_buf_1 output at 23.4 fF, and at a sg13g2_dfrbp_1 D to the
       arrival plus the kit Liberty's setup at each side's own D slew. A D
       slew outside the setup index leaves the path unjudged, which fails
       its row.
     - The stage and p2c path rows of every bench (flip-flop paths 3.37%
       on out4ma_c2p, 3.20% on out30ma_c2p, 3.60% on in_p2c; sg13g2_buf_1
       paths 5.98%); tests/setup.test against OpenSTA's own setup check;
       tests/proof.test setup-ps-1 to setup-ps-4, setup-table-1 to
       setup-table-3, path-value-1 to path-value-4 and path-items-1 to
       path-items-3.
   * - RR-4
     - major
     - Three CI corners do not fit in 60 minutes on 2 cores.
     - Not built yet. The other corners stand in signoff/pending.
     - signoff/pending plan:corner rows.
   * - RR-5
     - major
     - The kit's pad load index starts at 1 pF, above the benches' 0.5 pF,
       so OpenSTA would extrapolate where only the 10% path row looks.
     - The pad Liberty's indexes start at 0.5 pF on every pad pin arc and
       reach the kit's p2c max_capacitance. Each pad path row also judges
       OpenSTA's slew at the pad pin within max(5%, 2 ps)
       (pad_slew_excess).
     - The pad_slew_excess rows of the out4ma, out30ma and inout16ma
       benches, and tests/proof.test pad-slew-1 to pad-slew-4.


7. Review of the whole-path and p2c changes
===========================================

Building RR-2 and RR-3 changed the plan in six places: whole paths through
each sink's reading arc, an unjudged path that fails its row without voiding
the bench, stage paths to a pad's c2p pin, the scan and frozen band of the p2c
nets, their written ranges, and a release configuration for the main job. The
changes went through the same review, by one reviewer that had only the
specification, the plan and the list of changes. It ran OpenSTA's own setup
check on a lone flip-flop, two ngspice runs of sg13g2_buf_1 at 23.4 fF, and a
sign-off configuration whose bench prints inf, and worked the rest by reading
the code, the frozen grid and the bench logs. The table below lists the
findings (TR for through-path review) and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - TR-1
     - major
     - One band a length, the hull over all paths, left every path of an
       in-band point ungated, the fall paths too, which never cross zero.
     - The band is frozen per path (sink pin and edge), and an unseen point
       leaves out only the paths whose own band holds its slew. Only the
       rise paths have a band.
     - tests/proof.test net-2 and band-at-1 to band-at-6; ``strandpi grid``
       on both p2c nets.
   * - TR-2
     - major
     - A run of misses is accepted if it holds a sign change, however far
       it reaches, and nothing in the band is gated; the one unseen point in
       a band gave 5.79 ps where the scan reaches more.
     - The grid prints the largest scanned error in ps inside each band and
       over the written range, 11.04 ps (9.9%, sg13g2_buf_1 rise, 20 um,
       1.5 ns, a band end), and signoff/pending lists it. The band stays
       ungated, as the plan leaves it out of the claim; a bound in ps for it
       would be a wider bound with no measured reason yet. No unseen points
       were added inside the bands.
     - tests/refnet.test band-worst-1 and band-worst-2, freeze-2; the grid
       runs.
   * - TR-3
     - major
     - OpenSTA times the sg13g2_buf_1 arc with the kit's table, which is 4.0
       to 5.1% above ngspice on the plain netlist at 23.4 fF, so that bias
       rides on every buffer path and widens its band.
     - None. The sink cells are the integrator's and are timed with the
       kit's stdcell Liberty as an integrator times them; the bias is inside
       the specification's 25% for plain netlists against the kit's tables,
       and the buffer paths hold 10% (5.98%). Characterising sg13g2_buf_1
       into the project's Liberty would change every sg13g2_buf_1 of an
       integrator's design.
     - The in bench, sink_path_pct_in_p2c_buf_a.
   * - TR-4
     - minor
     - The setup term enters the path delay that 10% is taken of, so a
       flip-flop path tolerates a larger error of its arrival; the pending
       reasons of the c2p long ends still quoted the flip-flop paths.
     - The path stays as the plan defines it, and the datasheet says so
       (section 9). The pending reasons now quote the bench's present
       worst points.
     - signoff/pending; the out4ma and out30ma benches.
   * - TR-5
     - major
     - CI wrote the views of inout16ma_p2c, which no CI bench judges.
     - ``strandpi views`` writes the views of the nets that sign-off's
       benches prove, the CI sample unless STRANDPI_NETS is all; the main
       job writes every net's.
     - The build step of .ci/run lists the views it wrote.
   * - TR-6
     - minor
     - Under the main job the combined interp and pi rows of the inout16ma
       bench also cover inout16ma_p2c, while their locked text names two
       nets.
     - signoff/strand_pi_release.toml adds rows on inout16ma_p2c's own
       interp and pi figures and says which nets the combined rows cover.
     - tests/pending.test release-1 and pending-1.7; ``make build``.
   * - TR-7
     - minor
     - The pad to p2c arcs start their load index at 0.024 pF, and the
       written p2c nets load p2c with less up to about 170 um, where OpenSTA
       extrapolates them.
     - Listed as plan:pad_grid:p2c_low_load; the whole paths and the wire
       stage are judged there and hold.
     - signoff/pending.

8. Review of the integrator's net command
=========================================

``strandpi net`` added the design net file, its matching and refusal rules,
the sign-off evidence that a view rests on, the view at any length of the
written range, and the integrator's OpenSTA script sta/read_views.tcl. The
change went through the same review, by one reviewer that had only the
specification, the plan and a description of the change. It ran short
OpenSTA 3.1.0 cases on the example views and read the built views, reports
and Liberty, and ran no ngspice. The table below lists the findings (NR for
net-command review) and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - NR-1
     - critical
     - A second flip-flop on tx_data in the netlist only is timed with no
       wire: read_spef is silent, and the script compared net names with a
       report that lists driver and load pins.
     - The script takes each view's driver pin from its connections and
       stops when OpenSTA lists it as unannotated or lists a load of it as
       left out.
     - tests/net.test net-5.7.
   * - NR-2
     - critical
     - A sink near the driver cannot sit behind R of the pi: at 1373 um the
       floor R times c1 is 63.6 ps against the flip-flop's Elmore delay of
       4.48 ps.
     - No change. The reduced view hangs such a sink from the driver pin and
       solves c2, R and c1 to keep the moments (case 2 of the second
       review). At 1510 um the reduced view of tx_data (143.3 ohm from the
       driver pin to D) and the full ladder D_NET gave OpenSTA arrivals
       within 0.05 ps at D, c2p and the pad pin, both edges, in a one-off
       run of tests/cases/net/chip.tcl on each.
     - tests/spef.test spef-1.1 and spef-1.3, tests/flow.test flow-2, and
       the stage path rows of the benches inside the pi window.
   * - NR-3
     - major
     - The pad port's input transition is taken at 20/80 and becomes 4/3 of
       it at the pad pin, so 0.6 ns entered lies inside a band given as
       0.75 to 1.5 ns at 10/90.
     - The report gives each band at the pad pin (10/90) and as the pad
       port's input transition (20/80), and the README states the
       conversion, measured as 600 ps to 800 ps.
     - tests/net.test net-1.4.
   * - NR-4
     - major
     - A library read before the script becomes the first library and sets
       the port thresholds: a macro Liberty at 30/70 moved sg13g2_buf_4 by
       -6.6% with no warning.
     - The script stops when any library is read before it, and reads the
       design's other Liberty files, named in strand_pi_extra_liberty, after
       the kit's stdcell Liberty.
     - tests/net.test net-5.8.
   * - NR-5
     - major
     - Nothing ties a report to the code or the Liberty, and the release
       report was taken before a later CI report.
     - The latest report that judged the net is taken, and the digests of
       the project Liberty in its inputs must equal the files that the
       script will read. A code change with no new sign-off run is not
       detected. The written range and pi window of the run must equal the
       frozen grid.
     - tests/net.test net-4.4, net-4.9 to net-4.11.
   * - NR-6
     - major
     - The covering rows are whatever the bench log prints, so a missing
       per-net figure drops its row silently.
     - Each net needs its interp, pi and path figures (and the pad path and
       pad slew where the pad pin has an arc) in the bench log, each judged
       by a passing row. The pruning and Elmore rows judge the reference
       runs and ladders, not the written view, and stand as plan:prune and
       plan:elmore_bound.
     - tests/net.test net-4.12 and net-4.8.
   * - NR-7
     - major
     - A flat netlist's names (gpio_out[3], u_io.u_pad[3].pad) were refused.
     - Flat names as OpenSTA gives them are accepted and escaped in the
       SPEF, a trailing index kept as a bus bit. Hierarchical names stay
       refused, so the netlist must be flattened.
     - tests/net.test net-1.8 and net-5.6.
   * - NR-8
     - minor
     - An extracted chip SPEF read after the script replaces a view with no
       warning.
     - The views are read by the proc strand_pi::read_views, which the
       README says to call again after any other SPEF.
     - tests/net.test net-5.9.

9. Review of the pad checks, the p2c grid and the c2p pin
=========================================================

Issue work on the pad Liberty changed the plan in four places: every gap
between breakpoints of a pad deck is kept clear of whole and half steps, the
c2p capacitance of the two output pads is written between the charge to the
50% point and the whole-swing charge, every net's slew axis takes a point in
its widest interval in S, and the arcs that sign-off does not simulate have
own checks under sign-off (bench padcheck). The changes went through the
same review, by one reviewer that had only the specification, the plan and a
description of the changes. It ran short OpenSTA and ngspice cases on the
built Liberty and decks. The table below lists the findings (PR for pad
review) and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - PR-1
     - major
     - The pi folds the whole-swing c2p charge in as a linear load: at
       20 um and 18.6 ps the pi's driver delay is 12.0% above the full
       ladder on out4ma_c2p (2.39 times the allowance).
     - No change. The pi is claimed only inside its window (1373 um up on
       both output nets), where pi_excess judges it, and below the window
       the coarse ladder is written (section 5). The linear pin is judged
       by the path rows, which hold from 20 um.
     - The pi rows of the out4ma and out30ma benches; ``strandpi grid``.
   * - PR-2
     - major
     - The disable transitions are copies of the enable ones, so a path
       from c2p_en through the disable arc to p2c (open-drain use) came out
       2.174 ns in OpenSTA against 4.604 ns in ngspice, with a 26.4 ns pad
       slew under the pull.
     - The slew under the pull lies far past every slew index, so the copy
       stays, and the path is listed as not claimed
       (plan:path:inout16ma:disable_to_p2c) with this error.
     - signoff/pending.
   * - PR-3
     - major
     - The proof point where out30ma_c2p missed interp_excess (1544 um,
       1.574 ns) left the unseen points when the slew axis changed.
     - Points where a model once missed are kept in nets/ci_kept.tcl and
       join the unseen points of every grid. The pi miss of in_p2c found
       while building (3515 um, 1.14 ns) is kept there too.
     - tests/refnet.test kept-1, kept-2 and frozen-1.
   * - PR-4
     - minor
     - Sign-off's factor of 1.35 lets the rise and fall capacitance of
       c2p_en change places (26.7 and 27.5 fF).
     - A second row, padcheck_cap_pct, holds each edge within 1% of its
       own charge.
     - tests/padcheck.test padcheck-cap-3.
   * - PR-5
     - minor
     - The plan's CI budget (section 13) counts 90 references and 48 unseen
       points a corner, where the frozen grids now hold more.
     - No change here. The budget is rebuilt from measured times with the
       corners (plan section 13), and CI's own time is measured on every
       stop.
     - The CI run of each stop.

The reviewer found no fault in the gap rule. A model of ngspice's steps
after each breakpoint reproduced the recorded failure (a landing 2.9e-22 s
short of the breakpoint) and predicted no landing closer than 0.015 step in
any of the 1621 decks written under the rule. It noted that the rule's
reasoning holds for the index's ramps, which are multiples of 1.25 ps, and
that running the model in the deck writer would be the sounder test. The
extra point on each ramp moved no measure by more than 2 fs.

10. Documents
=============

The table below holds the one finding on the documents' claims, which changed
no model or bench.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covering test or run
   * - DC-1
     - major
     - Path claims named no input edge, and real edges of equal slew fail 10%.
     - Claims stated for a straight ramp, failing edges listed.
     - signoff/pending, the plan:edge rows. No bench drives other edges.
