=======================
Design Review Findings
=======================

1 Design and Method
===================

ViaLatch is a standard-cell library for the clock network of a low-power
block in IHP SG13G2. It holds latches, clock gates and a clock multiplexer,
together with the inverters, buffers, ties, fills and taps that a placed row
needs. Every layout is generated from the transistor netlist of the cell by a
z3-based generator and is checked with the DRC and LVS decks of the PDK. The
cells are then extracted, characterised in ngspice and placed and routed by
OpenROAD in a latch-based register file ("ViaLatch Architecture", section 1).

The plan was examined in two reviews. The first review ("Design
Review of the ViaLatch Architecture") consisted of three independent passes.
One pass looked for faults in ordinary operation (O), one in limits, errors
and mode changes (L) and one in budgets (B). Each pass worked by reading, by
short calculations and by short ngspice runs, and reported at most five
faults with a failing case. The plan was then fixed. The second review found
four cases by reading the plan and the specification only. The routing
revision of the plan and its Metal2 walls were reviewed once each (R and W
findings, sections 3 and 4 of "Design Review of the ViaLatch Architecture").
The revision to a candidate router, with its measured faults, its two
reviews and its two prototypes, gives the findings of section 6.

Build steps are numbered as in "ViaLatch Architecture", section 13. Steps 1
and 2 are built. Step 3 is built in parts. In the part built now, the
candidate router of the revised plan, with its grid, candidate routes,
conflicts, selection and negotiation, routes the first cells and the small
routing cases ("ViaLatch Layout Generator", section 3). The latch-sized
routing cases, Metal2 walls, spread placements and the exact repair follow
in the next part. The latch-sized routing cases have no layout yet, and
their ``cases:`` rows stay in ``signoff/pending``. Every item that is not
met yet stays on the pending list of sign-off (``signoff/pending``) until
its part is built ("ViaLatch Architecture", section 8).

2 Findings of the First Review
==============================

Table 1 lists every finding of the first review, with the fix now in the
plan, the test or run that covers it and its state in the project. Findings
reported by more than one pass share one row and keep every ID.

.. list-table:: Table 1. Findings of the first review
   :header-rows: 1
   :widths: 7 7 24 24 18 20

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
     - State
   * - O2, L2, B2
     - high
     - A planted fault rebuilt all 12 cells (about 8 min of solving) and ran
       DRC on each of them again. The library's sign-off run with faults took
       about 17 min against a slot of 12 min, and CI ran past 60 min.
     - ``poly_spacing_dropped`` rebuilds only vi_dlhq_1, where Gat.b binds.
       ``width_objective_low`` rewrites only the solve reports of cells of 8
       transistors or fewer. The budget table has a line for fault rebuilds
       and is set again from the times measured on the first cells
       ("ViaLatch Architecture", sections 9 and 11).
     - CI prints the time of each stage and of each fault. The measured
       table is kept in "ViaLatch CI Budget".
     - CI prints the time of each stage, and "ViaLatch CI Budget" holds the
       measured table. ``width_objective_low`` is planted and rewrites only
       the solve reports of vi_inv_1 and vi_tie. ``poly_spacing_dropped``
       comes with step 6 and stays on the pending list until then.
   * - L1
     - high
     - With Gat.b dropped, the width objective pulls two series gates
       together until their poly stripes merge into one 0.26 um shape. LVS
       then fails while DRC finds nothing, and no DRC item turns from pass to
       fail. With only vi_inv_1 and vi_tie built, no poly spacing binds at
       all.
     - The solver keeps a rule that shapes of different nets do not touch,
       separate from the spacing rule Gat.b. Dropping Gat.b then leaves gaps
       of 0.005 to 0.175 um, which DRC flags. The fault is added with
       vi_dlhq_1 ("ViaLatch Architecture", section 3.2).
     - The fault entry ``poly_spacing_dropped`` with ``fails = "drc"`` in
       every sign-off run from the latch step on.
     - The generator keeps the two rules apart. Its conflict computation
       finds touching shapes of different nets (a short) and shapes closer
       than the layer's spacing by two separate tests, each with its own
       clause count in the solve report, and ctest cases hold both tests at
       their limits. The placement pitch of two gates carries Gat.b apart
       from both. The fault comes with vi_dlhq_1 in step 6 and stays on the
       pending list.
   * - O1
     - high
     - The library has no buffer until vi_buf_2 and vi_inv_4 exist. The
       stock ORFS flow needs buffers in synthesis, at the ports and in the
       clock tree, and the electrical check of sign-off limits IHP nets to a
       fanout of 8. The first register-file block could therefore neither be
       built by the stock flow nor pass a block sign-off.
     - The order of the customer is kept. The block is placed and routed
       without buffer insertion or a clock tree (SYNTH_INSBUF = 0,
       DONT_BUFFER_PORTS = 1, no CTS), and its structure keeps every fanout
       at 8 or less. It must pass the ``routed`` check (DRC and LVS). The
       sign-off of kind block follows once vi_buf_2 and vi_inv_4 exist
       ("ViaLatch Architecture", section 7).
     - The ``routed`` check in every sign-off run with the block, and the
       sign-off run of kind block.
     - The block comes with step 9 and its sign-off of kind block with step
       12. Both stay on the pending list.
   * - B1
     - high
     - About 144 setup and hold bisections of 10 runs each, with pulse
       width, recovery and removal, at 0.44 s a run (0.21 s of it start-up)
       came to about 18 min for three corners. The slot is 12 min.
     - Every bisection runs inside one ngspice process as a control loop
       with ``alter``. Each grid point starts from the result of its
       neighbour with a narrow bracket. The stage prints its run count and
       the measured seconds per run ("ViaLatch Architecture", section 6).
     - The run count and time printed by the characterisation stage in CI,
       and a test in which a bisection finds a known threshold of a test
       circuit to 1 ps.
     - CI prints the time of each stage, and "ViaLatch CI Budget" holds the
       measured table. The characteriser and its bisection test come with
       step 4 and stay on the pending list.
   * - B3
     - medium
     - The first step held the template, the full joint solver, two writers,
       nine error cases, five cells and CI. The block step needed six
       iterations of 28 min each. Neither fits an issue of about three hours.
     - The first step is split into the template with the first cells, the
       complete placement model with the enumerator, and the routing model at
       latch scale. The block step is split into the ViaLatch block through
       ``routed`` and the kit-mapped twin with energy per write.
       ``signoff run --only`` is used while working.
     - The issue sequence of the build order ("ViaLatch Architecture",
       section 13).
     - The issue sequence follows the split build order (steps 1 to 3, 9 and
       10).
   * - B4
     - medium
     - At tt, r is 1.89 (Idsat of 400.5 uA for NMOS and 211.5 uA for PMOS at
       W = 1 um). With bands of 0.67 and 1.07 um, a budget on Wn + Wp lets one
       device of a pair overrun its band. That device is folded, and
       vi_inv_1 then needs 4 sites, wider than sg13g2_inv_1.
     - The template gives a limit for each band and no sum. vi_inv_1 is
       sized within both bands and compared with the kit cell at a stated
       drive ("ViaLatch Architecture", section 2.2).
     - A template test that every unfolded device of every cell lies inside
       its band, and the area rows of the specification.
     - Built. The template gives a limit for each band, and a pytest
       template test checks that every unfolded device of every cell lies
       inside its band.
   * - B5, L5
     - medium
     - The stage ratio from f = exp(1 + gamma / f) lies in 3.6 to 4 only for
       gamma of 1.01 to 1.55. Fits of delay against fanout gave gamma from
       0.55 to 2.76 depending on the driving stage, and f fell on either side
       of the range.
     - gamma is measured as charge on the extracted vi_inv_1 and
       cross-checked by a fit with a stated step input. The stage ratio used
       is f limited to 3.6 to 4, with the unlimited value printed beside it.
       The row is a stretch row ("ViaLatch Architecture", section 5).
     - The gamma and f printed by the study bench, and a test of the f
       solver at gamma = 1 (f = 3.59) and at one point outside the range.
     - Comes with the sizing study in step 4 and stays on the pending list.
   * - O3
     - medium
     - The kit platform sets a Metal1 pitch of 0.48 um and a Metal2 pitch of
       0.42 um from the die origin and draws followpins 0.44 um wide. A wire
       on the first track then lies 0.12 um from a 0.28 um rail, where M1.b
       needs 0.18 um.
     - The block platform has a separate track file (Metal1 y pitch
       0.42 um, Metal2 x pitch 0.48 um, offsets from a core origin on the
       0.48 um grid) and draws followpins at the rail width of the template
       ("ViaLatch Architecture", section 7.2).
     - The ``routed`` check of the first routed block, and the violation
       count of the router printed by the flow.
     - Comes with the block platform in step 5 and stays on the pending
       list.
   * - O4, L3
     - medium
     - The plain cut of the latch node of the clock gate leaves a net of
       gates only. The generator refuses the floating gate and writes
       nothing, which sign-off counts as a crash and not as a catch. A cut of
       the feedback output alone leaves a dynamic node that holds through a
       6 ns logic step, and the logic check passes.
     - The cut separates the transmission-gate output from the node shared
       by the input of the forward inverter and the feedback output. No gate
       floats and the gate never passes E. The cut of the feedback output
       alone is written as a second case with a long high phase of CLK, or it
       is listed as a miss ("ViaLatch Architecture", section 9).
     - The fault entry ``icg_inner_cut`` with ``fails = "logic"``, and the
       second case as a fault entry or as a ``misses`` row.
     - Comes with vi_icg_1 in step 7 and stays on the pending list.
   * - O5
     - medium
     - The first plan sized a diffusion break as Act.c on each side plus
       Act.b. An unshared terminal needs a separate contact, which takes
       Cnt.f + Cnt.a + Cnt.c = 0.34 um. A tie of two pairs came out at 6
       sites instead of 7, and both the solver and the enumerator would have
       accepted the illegal width.
     - Every unshared terminal uses the contacted extension of 0.34 um in
       both programs ("ViaLatch Architecture", section 3.2).
     - A unit test in each program in which that row needs 7 sites.
     - Built into both programs. The unit tests of the generator and of the
       enumerator each place two NMOS pairs with a break between them at 7
       sites, and the case case_two_pairs is confirmed by the enumerator in
       CI.
   * - L4
     - medium
     - The fast corner was to be added to the locked limits file at the block
       step. The project cannot change a locked file, and every run after
       that edit would fail the lock check.
     - The locked file holds the typical and slow corners. The fast corner
       is added in the configuration of the project with the sign-off of the
       block, and the lock is extended afterwards ("ViaLatch Architecture",
       section 8).
     - The lock check in every sign-off run.
     - Handled. The locked limits hold only the typical and slow corners,
       and the lock check runs in every sign-off run.

3 Cases of the Second Review
============================

All four cases of the second review hold for the plan as written, because
the plan allows each of them. This was found by reading. Nothing was
simulated for these cases yet, because the cells and the block that they
concern do not exist. The rule of each case is now written for its part, and
each case stays on the pending list under the row of that part until the part
is built and the case has been simulated. The rules of cases 1 and 2 are
written in "ViaLatch Cells", section 3, and those of cases 3 and 4 in
"ViaLatch Register-File Block", section 2.

Table 2 lists the four cases.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Case
     - Held for the plan
     - Rule for the part
     - State
   * - 1
     - The plan bars only outputs that are transmission-gate terminals, and
       a latch may drive Q from its forward inverter with the feedback taken
       from Q. With a large load on Q and D rising one tabulated setup time
       before G falls, Q is still below the threshold of the feedback
       inverter when G falls. The latch returns to 0 instead of holding 1.
       The setup table has no load axis, and static timing misses the
       failure. Noise on the routed Q net can also flip the stored bit.
     - Yes, by reading.
     - No output pin is a node of a storage loop. Q of every latch is driven
       by its own inverter outside the feedback path.
     - Not built yet. The rule belongs to vi_dlhq_1 and every latch, from
       step 6 on.
   * - 2
     - The setup and hold criterion accepts any point at which the cell
       reaches the correct state. With E rising at the setup limit of
       vi_icg_1, the latch resolves late and GCLK rises late with a short
       pulse. E falling at the limit can leave a partial pulse on GCLK.
       Liberty pairs the limit with the delay for a settled E, and static
       timing reports the path as met while the word latches get a late,
       narrow pulse.
     - Yes, by reading.
     - A setup, hold, recovery or removal point works only with the correct
       final state, an output delay within 10% of its value with the input
       long settled, and no excursion over 10% of VDD on an output that
       should stay still.
     - Not built yet. The rule belongs to the setup, hold and clock-gating
       criterion of the characteriser, in step 4 for the characteriser and
       in step 7 for vi_icg_1.
   * - 3
     - The port table allows clk_sel to change while both clocks are
       stopped, but it does not give their level. With clk_a stopped low and
       selected, clk_b stopped high and a write to word 5 set up, a change
       of clk_sel makes the multiplexer output rise. The gate of word 5
       opens and the word takes wdata, although neither clock made an edge.
     - Yes, by reading.
     - clk_sel changes only while both clocks are stopped low, and both stay
       low until the multiplexer output has settled. The bench of the block
       asserts this condition.
     - Not built yet. The rule belongs to the port rules and the bench of
       the register-file block in step 9.
   * - 4
     - The port table holds wdata only until the falling clock edge, and
       wdata goes straight to the D pins of the latches. The latches close
       only after the clock has passed vi_ckmux2_1 and vi_icg_1 at their
       loads. Data that changes at the port in that time is written (0xAA
       or a mixture instead of 0x55). The block has no buffers to delay the
       data and is signed off by DRC and LVS only.
     - Yes, by reading.
     - wdata has a hold time after the falling clock edge at the port of at
       least the slow-corner delay of vi_ckmux2_1 and vi_icg_1 at their block
       loads plus the hold time of the latch. A timed simulation of the block
       checks it.
     - Not built yet. The rule belongs to the register-file block in step 9.

4 Findings of the Routing Revision
==================================

The grid router of the first plan gave no result for an 8-transistor latch
core in 25 minutes, so the plan was revised to route by track assignment
over net-fixed route parts. Table 3 lists the five findings of the review of
that revision, with the test or run that covers each and its state. The
route-parts model has since been replaced by the candidate router
(section 6), and the states below are those of the candidate router.

The routing runs named in sections 4 to 6 are the one-core runs of the routing cases with the generator of commit 4157ead on 2026-12-21, outside CI ("ViaLatch Layout Generator", section 5), called the run of the cases below. The sign-off run of the cases in the CI run of commit d0a9ead (``signoff run signoff/cases.toml --only drc,lvs,lef,abutment``) found all five routed cases clean in DRC, LVS, LEF and abutment, with 78 junctions in 13 rows. The library cells vi_tie (4 sites) and vi_inv_1 (3 sites) keep their widths and pass DRC, LVS, LEF, abutment and logic in the sign-off run of the library in that CI run.

.. list-table:: Table 3. Findings of the routing revision
   :header-rows: 1
   :widths: 5 7 26 26 36

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run, and state
   * - R1
     - high
     - Ordering placements by least total net span needs one optimum proof
       for each placement, about 15 minutes for the 18-transistor case.
     - Placements are drawn by plain satisfiable checks, each one blocked,
       under a net-span bound raised in steps. The density bound sits in
       the placement model.
     - Built in a changed form. The placement model holds no routing rule
       now, the density bound included (finding M1). Drawn placements come
       with fewer split columns first and then by net span, and the ctest
       cases PlacementDrawing.FewerSplitColumnsFirst and
       PlacementDrawing.DrawsDistinctPlacementsUntilNoneIsLeft test the
       drawing. The 18-transistor case is routed in the next part of build
       step 3, so the time that the finding concerns is not measured yet.
   * - R2
     - high
     - The input-inverter pair [GN, G, VSS, D, DN] leaves 0.34 um between
       the GN and DN stubs for two pads that need centres 0.48 um apart, and
       the placement model accepts the placement as optimal.
     - Pads may sit at several heights in the gap, and the placement model
       and the enumerator hold a pad rule.
     - Built in a changed form. The placement model holds no pad rule now
       (finding M1), and the pair takes the pitches alone, 1.53 um (ctest
       case PlacementPitches.InputInverterPairTakesThePitchesAlone). The
       ctest case Negotiation.InputInverterPairOfFindingR2 routes
       [GN, G, VSS, D, DN] in the conflict model of the router. The run of
       the cases writes case_inverter_pair at 7 sites, its placement
       optimum, after 8 sites, the width of two sg13g2_buf_1, was tried
       first and left undecided. That layout is on another placement, so no
       layout of the arrangement of the finding has been through the kit's
       DRC and LVS (misses:routing_case_inverter_pair_arrangement).
   * - R3
     - medium
     - Whole-net candidates multiply, to about 20,000 candidates for one
       net of the clock gate.
     - One Boolean for each option of each part, implications for stubs and
       one clause for each conflicting pair.
     - Replaced. The route-parts model is removed. A candidate is now a
       whole tree of a net, found by search on the grid, with one z3
       Boolean, one candidate chosen for each net and one clause for each
       conflicting pair (finding P1). The template limits the candidates of
       a net and of a round, and the ctest case RunErrors.RouterCounts
       checks these counts. The counts of the clock gate come with the next
       part of build step 3.
   * - R4
     - medium
     - A pin whose net is one gate column has Metal1 only at its pad, and
       two access points on one row need more free row than a neighbouring
       output stub leaves.
     - An access stub on a Metal2 track may rise from a pad or a trunk, and
       two rows on one track count as two access points.
     - Replaced. Access points are now sinks of the tree of a pin, two for
       each pin, each held as a Via1 and Metal2 pad that is not drawn (ctest
       case Candidates.EveryTreeJoinsItsSinksAndTwoAccessPoints).
       case_one_column_pin routes at 5 sites, the width of sg13g2_or2_1, in
       the run of the cases, and the sign-off run of the cases finds it
       clean in DRC, LVS, LEF and abutment.
   * - R5
     - medium
     - With a count of placements per width, a cell whose first placements
       fail is written one site wider with exit 0, and the narrower width
       was never decided.
     - A width whose count ran out is undecided, the report names it, and
       the cell stays a miss until none is left.
     - Built for the candidate router. A width is refuted where no placement
       is left and all drawn placements were refuted. Otherwise it is
       undecided, and the solve report names it. The ctest case
       RunReport.UndecidedWidthWithOnePlacement draws one placement a width
       and finds case_split_stacks written wider, with 3 sites named
       undecided. In the run of the cases, case_split_stacks routes at
       5 sites with 3 and 4 sites undecided, and case_mux2_tg at 8 sites
       with 6 and 7 undecided. The routing cases with an undecided width below
       the routed width are listed in signoff/pending.

5 Findings of the Metal2 Walls Review
=====================================

Table 4 lists the four findings of the review of the Metal2 walls. The
Metal2 walls of the route-parts model were removed with it. The wall rows
of the template and their rail checks remain for the next part of build
step 3, which brings walls to the candidate router.

.. list-table:: Table 4. Findings of the Metal2 walls review
   :header-rows: 1
   :widths: 5 7 26 26 36

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run, and state
   * - W1
     - high
     - The solver puts X's Metal2 wall on the only track of D's access
       points.
     - Access points are modelled as a Via1 with a Metal2 pad of the pin's
       net, and only access points on tracks without a wall count.
     - Not built in this part. The walls of the route-parts model and their
       tests are removed. Access points are held as a Via1 and a Metal2 pad
       of the pin that is not drawn, and Metal2 in the grid stays closed
       until walls are allowed (ctest case
       Grid.Metal2OnTracksClosedUntilWallsAreAllowed). The conflict of a
       wall with access points comes with the walls in the next part of
       build step 3.
   * - W2
     - high
     - A Via1 on row 0.42 brings Metal1 0.175 um from the VSS rail.
     - Wall Via1 centres lie on rows 0.76 to 2.12, joined to contacts on
       rows 0.42 and 2.46 by Metal1 stubs.
     - Held in the template. The wall Via1 rows of the template and the
       refusal of a row next to a rail remain (ctest case
       WallTemplate.ViaRowNextToTheRailRefused). The routed test of a
       narrow NMOS was removed with the walls of the route-parts model, and
       case_wall_inverter has no layout in this part (``cases:`` rows in
       signoff/pending). Walls with the Via1 positions of findings M3 and G2
       come with the next part of build step 3.
   * - W3
     - high
     - Wall Metal2 comes within Mn.b of the Metal2 that the power grid's via
       stacks leave on the rails.
     - Wall Via1 centres lie between y 0.50 and 2.44 um.
     - Held in the template. The template gives the Metal2 that a via stack
       can leave on a rail (0.145 um from its centre line), and the
       generator refuses a template whose wall rows bring Metal2 within Mn.b
       of it (ctest case WallTemplate.RailReachJustPastTheLimit, with
       reaches of 0.38 and 0.385 um). Walls are drawn again from the next
       part of build step 3, and the check of the fix in a routed block
       waits for the block (plan:block_regfile).
   * - W4
     - medium
     - Pads on rows 1.10 and 1.44 are only 0.04 um apart in poly, so a
       per-gate pad rule accepts pads 0.057 um apart.
     - The pad rule is pairwise, and an upright landing on a gap row blocks
       Metal1 on the rows beside it.
     - Built in the router. The pairwise rule is a conflict test of the
       candidate router. In the ctest case
       Conflicts.GapRowPadsOfTwoNetsKeepGatB, pads of two nets on 1.10 and
       1.44 um at one x conflict and 0.48 um apart do not, in both orders.
       Upright and flat pad landings are edges of the grid (ctest case
       Grid.UprightAndFlatPadLandings). The placement model and the
       enumerator hold no pad rule now, and a split column is allowed
       whatever the pads need (ctest case
       PlacementSplitColumns.AllowedWhateverThePadsNeed). case_split_stacks
       routes at 5 sites in the run of the cases, with 3 and 4 sites
       undecided, and is clean in the sign-off run of the cases.

6 Findings of the Candidate-Router Revision
===========================================

The plan was revised again after the measured faults of the route-parts
plan, a review of a grid router, a prototype of it in Python, a review of
the candidate router and a prototype of that ("Design Review of the
ViaLatch Architecture", sections 5 to 9). Table 5 lists the findings, with
the test or run that covers each and its state. M findings come from the
measured faults, G from the review of the grid router, P from its
prototype, C from the review of the candidate router and Q from its
prototype.

.. list-table:: Table 5. Findings of the candidate-router revision
   :header-rows: 1
   :widths: 5 7 26 26 36

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run, and state
   * - M1
     - high
     - The wall rule found no placement of case_mux2_tg up to 24 sites,
       while the reference layout of that netlist is clean at 6 sites in
       Metal1 and poly. The wall, pad and density rules were sufficient
       conditions for routing written as necessary ones.
     - The placement model holds no routing rule. Its optimum is the least
       width under sharing, pitches and alignment, and the routed width is
       the result of the router.
     - Built. The ctest case PlacementPitches.RoutingCasesAtTheirPitchOptimum
       places case_latch8 at 5, case_mux2_tg at 6 and case_aoi22 at 6 sites,
       and the enumerator agrees on every cell and case of 8 transistors or
       fewer through ``make prove`` (EnumeratorKnownWidths.CaseFiles).
       case_mux2_tg routed at 6 sites on the placement of its reference
       layout with commits d0a9ead and 19e47ca, and the layout of commit
       d0a9ead was clean in DRC, LVS, LEF and abutment in a sign-off run
       outside CI, but from commit
       4157ead on it routes under none of 16 seeds, so the ctest case
       Negotiation.DISABLED_MultiplexerRoutesOnItsReferencePlacement is a
       listed miss (misses:routing_mux_reference_placement). The run of the cases writes
       case_mux2_tg at 8 sites with 6 and 7 undecided. At 6 sites it has 108
       placements with no split column, 88 with one and 28 with two. The
       108 are drawn first, and 88 of them put A0 and A1 in opposite orders
       in the two rows (misses:routing_case_mux2_tg).
   * - M2
     - high
     - The route-parts model, with one trunk a net, a stub a terminal and
       pads at listed heights, routed no latch-sized case up to 24 sites.
       The reference layouts need trunks on band rows, pads beyond the last
       diffusion, poly runs under walls and pads off the list.
     - Routing is detailed routing in z3 on a grid graph built from the
       placement. Finding P1 changed the selection to whole candidate
       routes.
     - Built for the small cases. The four patterns of "Reference Layouts
       of the Routing Cases", section 3, are ctest cases on the multiplexer
       in its reference arrangement: Patterns.TerminalOnOneRowLeavesTheOtherRow,
       Patterns.TrunkOnABandRow,
       Patterns.PadBeyondTheLastDiffusionWithPolyUnderAWall and
       Patterns.PolyRunBetweenTwoGatesWithoutAPad. case_latch14 is routed
       in the next part of build step 3.
   * - M3
     - medium
     - Walls on tracks only, with Via1 on rows 0.76 to 2.12 only, routed no
       case. The reference layouts put walls over contact columns about
       0.2 um off a track, with Via1 at y 0.545 and 2.40.
     - A wall may sit over a contact column of its net or on a track, with
       Via1 centres anywhere from y 0.50 to 2.44 um.
     - Next part of build step 3, where case_latch14 with walls, routed at
       11 sites or less and clean in DRC, LVS, LEF and abutment, will cover
       it.
   * - M4
     - medium
     - A lone Via1 landing of 0.29 by 0.31 um, joined to no other Metal1 of
       its net, failed M1.d in the reference layouts.
     - A lone landing is at least 0.29 by 0.32 um, and the least-area rule
       is part of the conflict computation.
     - Built. Each candidate is drawn and made clean by itself, island
       areas included. In the ctest case Candidates.LoneViaLandingLeastArea,
       a landing of 0.29 by 0.32 um passes and one of 0.29 by 0.31 um fails.
   * - G1
     - high
     - The lazy connectivity loop cut one component a round, allowed
       dangling edges and had no limit on rounds. One net of four terminals
       at 10 columns took 5,804 checks, and access points were not
       terminals.
     - Each component that holds a terminal is cut, a node of a net takes
       no edge or at least two, access points are terminals, and the rounds
       are a count.
     - Built in a changed form. Finding P2 removed the connectivity loop,
       since each candidate is a connected tree. Access points are sinks of
       the tree of a pin, two for each pin (ctest case
       Candidates.EveryTreeJoinsItsSinksAndTwoAccessPoints). The rounds of
       negotiation are a count in the template (12), and
       Negotiation.RoundCountOfOneLeavesThePlacementUndecided tests a count
       of one.
   * - G2
     - high
     - With Via1 on the rows alone, a wall has its Via1 on rows 0.76 and
       2.12, whose landings come 0.155 um from wires on rows 1.10 and 1.78.
       That leaves only row 1.44 to cross the wall.
     - Via1 may also sit on a row shifted by 0.025 um and at y 0.545 and
       2.40 beside the contact rows.
     - Next part of build step 3, where case_latch8 and case_latch14 routed
       with walls at 6 and 11 sites on their reference placements will
       cover it.
   * - G3
     - high
     - Conflicts were built between different nets only. A via landing and
       a trunk of one net could stay unjoined 0.155 um apart, and a Metal2
       hop of 0.126 um2 lies under Mn.d.
     - Shapes of one net closer than the spacing need a filling edge, and
       the least area of each island is checked.
     - Built in the candidates. Each candidate is made clean by itself,
       with notches of its net filled and the island areas of M1.d, Gat.e
       and Mn.d kept. Candidates.NotchOfOneNetIsFilledOrDropped fills a
       notch of 0.155 um and leaves one of 0.18 um,
       Candidates.CornerNotchClosedByAnL closes a corner notch, and
       Grid.Metal2OnTracksClosedUntilWallsAreAllowed refuses one Via1 alone
       that leaves Metal2 under Mn.d. The sign-off run of the cases finds
       all five routed cases clean in DRC.
   * - G4
     - high
     - case_latch14 at 10 sites needs about 16 routing attempts of 30 to
       60 s each, while the generate stage has 840 s for all 12 cells.
     - Each cell has one total routing count, shared by its widths and
       placements, and the widths that it leaves undecided are listed.
     - Next part of build step 3, where a case_latch14 run under the total
       count that reports whether 10 sites was decided will cover it.
   * - G5
     - high
     - The placement model made neighbours of one net share diffusion and
       could not draw a break added for routing room, as the reference
       latches use it.
     - A break between neighbours of one net is allowed. It does not narrow
       a row and leaves the optimum of the enumerator unchanged.
     - Built. A break between neighbours of one contacted net is allowed,
       though not for a plain net (ctest case
       PlacementBreaks.BreakBetweenNeighboursOfOneNet), and
       EnumeratorPitches.SameNetBreakIsNeverNarrower tests that such a
       break does not narrow a row. The enumerator agrees on every cell and
       case of 8 transistors or fewer (EnumeratorKnownWidths.CaseFiles).
       case_latch8 routed without walls at 8 sites comes with the next part
       of build step 3.
   * - P1
     - high
     - One Boolean per net and edge gave 926,000 clauses for the
       multiplexer and 6.4 million for case_latch14, whose model z3 did not
       finish reading in 3 minutes.
     - z3 selects whole candidate routes of each net, found by graph search
       on the grid, with one Boolean a candidate and one clause a
       conflicting pair. Rules within one net are met inside each
       candidate.
     - Built. Each candidate is a whole tree with one z3 Boolean, one
       candidate is chosen for each net, and each conflicting pair gives one
       clause. Shorts and spacings are found by two separate tests and
       counted apart, and Conflicts.MetalAtSpacingAndOneStepCloser and
       Conflicts.TouchingShapesAreAShort test them in both orders.
       Conflicts.ContactKeepsCntFFromOtherPoly tests Cnt.f. The figures of
       case_latch14 come with the next part of build step 3.
   * - P2
     - high
     - The single cut a net did not converge in over 2,000 rounds, and
       nested cuts still took 48 rounds on the multiplexer.
     - Each candidate is connected by construction, and there is no
       connectivity loop.
     - Built. The ctest case
       Candidates.EveryTreeJoinsItsSinksAndTwoAccessPoints tests that each
       tree joins its sinks and two access points.
   * - P3
     - high
     - The least wire length could not be proved. A bound 3% under the best
       length found nothing connected in 20 minutes, because it led z3 to
       cheap disconnected routes.
     - The length is the sum of the lengths of the chosen candidates, and
       its optimum is proved by one unsatisfiable check one unit below.
     - Built. The optimiser of z3 minimises the wire length over weighted
       soft constraints, and an unsatisfiable check one grid step below
       proves it. Both run under one count (finding Q5).
   * - P4
     - medium
     - M1.e, 0.22 um beside Metal1 wider than 0.30 um over a run of more
       than 1.0 um, depends on many edges and cannot be held by pairwise
       clauses. A net merged into a wide block failed it.
     - A candidate is drawn as shapes, and Metal1 wider than 0.30 um
       carries the M1.e spacing in its conflicts.
     - Built. In the ctest case
       Candidates.WideMetalKeepsMoreSpacingOverALongRun, a 0.32 um block
       over 1.2 um conflicts with a wire 0.20 um away and not with one
       0.22 um away. Over 0.8 um, shorter than M1.e_cr, 0.20 um passes. The
       sign-off run of the cases finds all five routed cases clean in DRC.
   * - P5
     - medium
     - The grid lacked lines that the routes needed: offsets from gate
       centres and contact columns, Metal1 at each pad height and poly
       heights from each Activ edge. A reach margin of 0.7 um cut off SN of
       the multiplexer, which needs 0.725 um.
     - The plan lists these lines, and the reach margin of the template is
       at least what SN of the multiplexer needs.
     - Built. Grid.LinesOfThePlan tests the lines on the multiplexer, and
       the reach margin of the template is 0.8 um.
       Patterns.TerminalOnOneRowLeavesTheOtherRow draws SN of the
       multiplexer round the right end to a pad beyond the last diffusion
       and finds it inside the reach of SN, which ends at least 0.725 um
       past the gate.
       Negotiation.NetOutOfReachRefutesThePlacement refutes the placement at
       a reach margin of 0, where a pin has no two access points in reach.
   * - C1
     - high
     - A failed negotiation proves nothing. The reference latches route one
       site above their placement optimum, so a count spent from the
       narrowest width up can end before any width is written.
     - The target width (reference, kit or largest) is routed first and the
       rest of the count is spent below it. A placement is refuted only
       soundly, and a width when all its placements are.
     - Built without the exact model. The target width (the kit cell,
       ``--target-sites`` or the largest) is routed first, then the
       narrower widths from the placement optimum up (ctest cases
       RunReport.TargetWidthFirstThenTheLeastUp and
       RunReport.KitCellWidthIsTheTarget). A placement is refuted only where
       a net has no tree on the grid alone. A width is refuted where no
       placement is left and all drawn were refuted, and otherwise it is
       undecided. A cell that routes at no width writes its solve report
       only (RunReport.UnroutedCellWritesItsReportOnly). The refutation of a
       repeated core under the exact per-edge model and the case_latch14
       run with one round come with the next part of build step 3.
   * - C2
     - high
     - poly_spacing_dropped removed Gat.b from the solver, but the candidate
       router checks Gat.b in C++ on each shape it draws. DRC could then
       find only fixed stripes left close by chance.
     - The patch removes Gat.b from the one rule entry that the placement
       pitches and the conflict tests read, keeps the touch tests, and
       builds the patched cell at the width where the unpatched cell
       routed.
     - The fault and its ctest come with vi_dlhq_1 and stay on the pending
       list (plan:fault_poly_spacing_dropped). The conflict tests find a
       short and a spacing by two separate tests and count them apart
       (ctest case Conflicts.TouchingShapesAreAShort, in both orders).
   * - C3
     - medium
     - With the routed width as the first objective, width_objective_low
       lowered a reported number that the enumerator did not read. A
       vi_inv_1 reported as routed at 2 sites would pass.
     - The enumerator also fails a routed width below its least width or
       other than the LEF size, and the plan names the number that the
       patch lowers.
     - Built. EnumeratorRoutedWidth.* and EnumeratorLefWidth.* fail a
       routed width below the enumerated least width and a LEF width other
       than the routed width, and ``make prove-cases`` checks the widths and
       LEFs of the routed cases. The faults check of the sign-off run of the
       library caught both width_objective_low and
       width_objective_low_routed, in 108 s for the two.
   * - C4
     - medium
     - The latch references had no access points, and the 11-site
       case_latch14 with walls moves its data gate 0.20 um from the clock
       gate, a pitch that no drawing form offered.
     - The latch references were drawn again with access points, and their
       widths stay targets with a caveat. A drawing form widens the pitches
       beside the gates of a repeated core in steps of 0.05 um.
     - Next part of build step 3, where the spread placements and a unit
       test that the drawing offers the case_latch14 order with 0.20 um
       added between the clock and data gates will cover it.
   * - C5
     - medium
     - Two Via1 of a net's wall on one track counted as two access points,
       although the wall obstruction in the LEF covers both. In case_latch8
       this left D no usable access.
     - The Via1 of a wall are no access points of its net, and neither is a
       Via1 within Mn.b of any wall.
     - Next part of build step 3, where a unit case of case_latch8 with the
       wall of D on track 0.24, which must put the access points of D
       elsewhere or fail, will cover it.
   * - Q1
     - high
     - Candidates searched against all candidates of the other nets stayed
       unsatisfiable for 9 rounds on the multiplexer. Y had one distinct
       candidate, and each SN candidate crossed it on row 2.12.
     - A relaxed selection, the most nets routed together, sets the current
       route of each net, and the core nets are searched again against the
       current routes of the others with present and history costs.
     - Built. Each round searches every net again against the current
       routes of the others with present, history and keep-clear costs, the
       nets of the core first. In the ctest case
       Negotiation.OnlyCandidateMovedByCurrentRouteCosts each net has one
       candidate, the first selection is unsatisfiable, and a round moves
       the nets. On the reference placement of case_mux2_tg, negotiation
       leaves S and SN in conflict under every one of 16 seeds
       (misses:routing_mux_reference_placement), which is the case of
       finding Q2.
   * - Q2
     - high
     - On case_latch14 the relaxed selection routed 8 of 9 nets each round
       and left out G or GN, whose halves swap at two split columns. Clashes
       fell from 11 to 1 over more than 300 rounds and did not reach 0.
     - The nets still in conflict and those they clash with are routed
       together by the exact per-edge model, with the other nets fixed.
       Placements without a split clock column are drawn first.
     - Partly built. Placements with fewer split columns are drawn first
       (ctest case PlacementDrawing.FewerSplitColumnsFirst), and the nets of
       the core also search off what the other nets cannot avoid. The exact
       repair and the routing of case_latch14 come with the next part of
       build step 3.
   * - Q3
     - medium
     - Each raw tree of X was rejected, for example for two pads 0.05 um
       apart on a split column, which leave a notch.
     - The candidate search adds notch fillers of the same net.
     - Built. In the ctest case Candidates.SamePadsFiveHundredthsApartAreFilled,
       two pads of one net 0.05 um apart are filled, and
       Candidates.NotchOfOneNetIsFilledOrDropped fills a notch of 0.155 um
       and leaves one of 0.18 um.
   * - Q4
     - medium
     - With poly as cheap as Metal1, the clock trunks ran in poly across the
       gap and blocked D, XB and each other.
     - Poly is weighed above Metal1 in the search.
     - Built. Poly is weighed 3 times Metal1 in the search (poly_weight in
       the template), and RunErrors.ReachAndPolyWeight refuses a weight
       under 1. The candidate statistics of case_latch14 come with the next
       part of build step 3.
   * - Q5
     - medium
     - The unsatisfiable check that proves the least length took 110 s of
       the 123 s of the multiplexer.
     - The length proof has a count of its own. A cell whose count runs out
       is written with the best length found and listed as not proved least.
     - Built. The minimisation and its proof run under one count
       (rlimit_length in the template, 2e7). Where it runs out, the cell
       keeps the length of the optimiser and is listed; the ctest case
       Selection.LengthCountTooSmallIsNotProved tests it. In the CI run of
       commit d0a9ead case_inverter_pair and case_mux2_tg ran out of the
       count. Candidates dominated by another of their net are now set
       aside before the search (Selection.LeastLengthWithDominatedCandidates),
       and every cell and case proved its least length within the count in
       the one-core runs of commit 4157ead ("ViaLatch Layout Generator",
       section 5).
