.. ---------------------------------------------------------------------------
.. design_review.rst  Review findings and how each is covered
.. ---------------------------------------------------------------------------

=====================
strand-pi design review
=====================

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
     - Stage paths are judged now. The pad arcs of section 11 are not built.
     - stage_path_pct in sign-off. pad_path_pct stands in signoff/pending as
       not built (plan:pad_arcs).
   * - DR-4
     - major
     - A 5 pF pad load exceeded max_capacitance and hid the pi_swap fault.
     - The pad pin carries 0.5 pF.
     - Sign-off faults pi_swap and r_times_1000, both caught by pi_excess.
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
     - Allowance max(5% of abs(reference), 2 ps). c2p_en is not built.
     - tests/proof.test: negative reference, 5.01% and 4.99%, 2.01 ps and
       1.99 ps.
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
AR-1 to AR-8 are its findings, and AR-9 to AR-12 were found while building.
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
       holds the slews at any unseen point (datasheet section 9). The kit sets
       dmp_ceff_elmore, the lowest worst error, claims OpenSTA's delays and
       not its slews, and the miss stands in signoff/pending (plan:sta_slew).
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
       ``strandpi routes`` prints the waveform's ratio (1.389 to 1.567).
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
     - No view is written past the reach. The range stands in
       signoff/pending with its measured error.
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
     - not built
     - Net files name the pieces that scale (L or L-N). strandpi net is not
       built; its rule (refuse a net whose shape has no references) stands in
       signoff/pending (plan:net_command).
   * - 4
     - Beyond the pi's reach, no row judges the slew that the SPEF gives.
     - still open (and listed)
     - No view is written past the reach. OpenSTA's slews from the written
       views still miss stage.sp by up to 20.9% under the best route, at
       every unseen point, from its driver model, its 80/60 conversion and the
       c2p pin's late charge (AR-2, AR-3, AR-12); the figure is printed and
       the miss is listed (plan:sta_slew).
