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

Build steps are numbered as in "ViaLatch Architecture", section 13. Steps 1
and 2 are built. Step 3 is built in three parts: the route-parts router with
seven rows and offset pads, the placement rules and drawn placements, and
the Metal2 walls. All three are built; the latch-class routing cases still
do not route (misses rows in ``signoff/pending``). Every item
that is not met yet stays on the pending list of sign-off
(``signoff/pending``) until its part is built ("ViaLatch Architecture",
section 8).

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
core in 25 minutes, so the plan now routes by track assignment over
net-fixed route parts. Table 3 lists the five findings of the review of that
revision, with the test or run that covers each and its state. R1, R2 and
R5 were closed by the placement for routing, the second part of step 3.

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
     - Built. Placements are drawn under a span bound that starts at half
       the first placement's span and rises in eighths of it, and the
       density rule is part of the placement model ("ViaLatch Layout
       Generator", section 2). The ctest case
       PlacementDrawing.DrawsDistinctPlacementsUntilNoneIsLeft draws every
       placement of vi_inv_1 at 3 sites. The width proofs of the 12- to
       18-transistor cases do not fit the template's count, so the time of
       the 18-transistor case is not measured (misses:placement_count).
   * - R2
     - high
     - The input-inverter pair [GN, G, VSS, D, DN] leaves 0.34 um between
       the GN and DN stubs for two pads that need centres 0.48 um apart, and
       the placement model accepts the placement as optimal.
     - Pads may sit at several heights in the gap, and the placement model
       and the enumerator hold a pad rule.
     - Built. Pads take the heights 1.10, 1.25, 1.44 and 1.78 um and offsets
       of up to 0.17 um, and the placement model and the enumerator hold the
       pad rule. The ctest cases PlacementRules.PadRuleWidensInputInverterPair
       and EnumeratorPadRule.InverterPairWidens show that the pair needs its
       gates 0.65 um apart: 1.67 um instead of 1.53 um for the two inverters
       alone, and 3.34 um instead of 3.06 um with an inverter load on each.
       case_inverter_pair routes clean at 9 sites in the CI run of commit
       804d61f, with 8 sites undecided
       (misses:routing_case_inverter_pair_undecided), on a placement that
       breaks the diffusion between every two inverters, so the arrangement
       of the finding has not been routed
       (misses:routing_case_inverter_pair_arrangement).
   * - R3
     - medium
     - Whole-net candidates multiply, to about 20,000 candidates for one
       net of the clock gate.
     - One Boolean for each option of each part, implications for stubs and
       one clause for each conflicting pair.
     - Built. The solve report gives, for every placement and offset
       tried, the parts, options, items, variables and the structure, short,
       spacing and notch clauses ("ViaLatch Layout Generator", section 3).
   * - R4
     - medium
     - A pin whose net is one gate column has Metal1 only at its pad, and
       two access points on one row need more free row than a neighbouring
       output stub leaves.
     - An access stub on a Metal2 track may rise from a pad or a trunk, and
       two rows on one track count as two access points.
     - Built. The ctest case RoutingAccess.OneColumnPinTwoPointsOnOneTrack
       gives pin A of vi_inv_1 two access points on one track. The case
       case_one_column_pin, whose pin D lies between the NMOS and PMOS stubs
       of the NOR output, routes clean at 5 sites, the width of
       sg13g2_or2_1, in the CI run of commit 804d61f.
   * - R5
     - medium
     - With a count of placements per width, a cell whose first placements
       fail is written one site wider with exit 0, and the narrower width
       was never decided.
     - A width whose count ran out is undecided, the report names it, and
       the cell stays a miss until none is left.
     - Built. The solve report names every undecided width, and the ctest
       case RunReport.UndecidedWidthWithOnePlacement draws one placement
       per width and finds case_one_column_pin written at 6 sites with 5
       sites undecided. The routing cases with undecided widths are listed
       in signoff/pending.

5 Findings of the Metal2 Walls Review
=====================================

Table 4 lists the four findings of the review of the Metal2 walls. Metal2
walls are the third part of step 3, and they are built now ("ViaLatch Layout
Generator", section 3.4).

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
     - Built. An access point carries its Via1 and a Metal2 pad of its pin
       in the route model, and a wall's Metal2 conflicts with any access pad
       on its track that it reaches, of its own net too. The ctest cases
       WallConflicts.WallOnAnAccessTrackRefused (vi_inv_1: with A's points
       held to one track, a wall of Y on it leaves no route) and
       WallConflicts.Metal2AtMnBAndOneStepCloser test it. No routed case
       has a wall beside a pin yet, so the lef check of a latch-class cell
       has not seen it.
   * - W2
     - high
     - A Via1 on row 0.42 brings Metal1 0.175 um from the VSS rail.
     - Wall Via1 centres lie on rows 0.76 to 2.12, joined to contacts on
       rows 0.42 and 2.46 by Metal1 stubs.
     - Built. The template's wall Via1 rows are 0.76 to 2.12, and the
       generator refuses a row whose landing, shifted by its 0.025 um step,
       comes within M1.b of a rail (ctest case
       WallTemplate.ViaRowNextToTheRailRefused). WallRoutes.NarrowNmosLandsItsViaOnRow076
       routes an inverter of 0.40 um NMOS with its lower Via1 on row 0.76,
       joined by Metal1 to its contact on row 0.42. case_wall_inverter,
       which takes a wall by the designer's choice, is clean in the kit's
       DRC, LVS, LEF and abutment ("ViaLatch Layout Generator", section 5a).
   * - W3
     - high
     - Wall Metal2 comes within Mn.b of the Metal2 that the power grid's via
       stacks leave on the rails.
     - Wall Via1 centres lie between y 0.50 and 2.44 um.
     - Built in the cell: the template gives the Metal2 that a via stack
       can leave on a rail (0.145 um from its centre line), and the
       generator refuses a wall row whose Metal2 comes within Mn.b of it
       (ctest case WallTemplate.RailReachJustPastTheLimit, with reaches of
       0.38 and 0.385 um). The check of the fix in a routed block waits for
       the block of step 6 (plan:block_regfile).
   * - W4
     - medium
     - Pads on rows 1.10 and 1.44 are only 0.04 um apart in poly, so a
       per-gate pad rule accepts pads 0.057 um apart.
     - The pad rule is pairwise, and an upright landing on a gap row blocks
       Metal1 on the rows beside it.
     - Built. The ctest cases
       RoutingPads.GapRowPadsOfDifferentNetsKeepGatB and
       RoutingPads.UprightLandingBlocksNeighbourRows test the router side.
       The placement model
       and the enumerator keep pads of different nets 0.48 um apart at any
       height, and a split column only where its two pads stack (ctest cases
       PlacementRules.SplitColumnNeedsTwoStackedPads and
       EnumeratorPadRule.SplitColumnNeedsNarrowDevices, which widen the
       four-gate stacks at 0.67 and 0.92 um to 6 sites). case_split_stacks
       routes clean at 5 sites with a split column in the CI run of commit
       804d61f.
