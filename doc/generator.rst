ViaLatch Layout Generator
=========================

1 Design
--------

``vialatch-gen`` turns a cell's schematic (``cells/NAME.spice``) into its GDS, its LEF abstract and a solve report, using the template of "ViaLatch Cell Template" and the kit's rule values, which it reads by name. Placement is solved in z3 through its C++ interface. Routing is track assignment over route parts: the generator builds every option of every part of every net in C++, computes the conflicts between options from the kit's rules, and lets z3 choose one option for each part. Width in sites is minimised first, then the contacts left out of their legal rows, then wire length, and each optimum is closed by an unsatisfiable check one step below it. Every z3 check runs under a resource count (``rlimit``) and a fixed seed from the template, and a check that gives no answer within its count ends the run with the cell, the stage and the count in the message.

``vialatch-enum`` is a second program that shares no source with the generator. For every cell of 8 transistors or fewer it enumerates every order and orientation of the devices in both rows and compares the least width with the placement optimum in the solve report.

2 Placement Model
-----------------

A device wider than its band is folded into equal fingers on the 5 nm grid, at most four. Each finger gets a position in its row, an orientation (source on the left or right) and a gate centre x on the 5 nm grid. The pitch between neighbours in a row is set by the terminals they face, as given in "ViaLatch Cell Template", section 4. An NMOS and a PMOS gate either share a column (one stripe for one net, or a split column for two nets) or stay Gat.a plus Gat.b apart. The width is the exact extent of the diffusion with its keep-out, rounded up to whole sites.

The model carries two kinds of constraint that no placement can violate but that shorten z3's search. Interchangeable fingers (one gate, one pair of diffusion nets, one width) keep their list order, and two fingers without such a twin keep one order, because the mirror image of a placement is the same placement. Every rule below reads the same on a placement and its mirror image. Each row's span also has a floor from its diffusion graph, whose nets are vertices and whose fingers are edges. The fingers of a row form at least as many diffusion chains as the graph's odd vertices demand (two ends per chain, one chain for a component with none), every gap between chains is a break, and only a net that needs no contact can close a gap at the plain pitch.

2.1 Terminals
~~~~~~~~~~~~~

A terminal at a row end or a break is a contact 0.255 um from its gate (Gat.a/2 + Cnt.f + Cnt.a/2). A terminal shared by two neighbours is one contact whose position the model chooses between 0.255 um right of the left gate and 0.255 um left of the right gate, and the layout draws it there. A shared terminal of a plain net (two diffusion terminals in one row, no gate, no port) has no contact and takes part in none of the rules below. The terminals of a net are its contacts and its gate columns. The supplies are left out of the rules, because they reach their rails by straps.

2.2 Pad rule
~~~~~~~~~~~~

Every gate column holds one pad for each gate net in it, whose centre lies within the template's largest pad offset (0.17 um) of the column. Table 1a gives the distances that the pads keep. They come from the kit's rules and the template, and the pad heights do not enter them, because the four pad heights lie within 0.48 um of each other apart from the pair 1.10 and 1.78 (finding W4).

.. list-table:: Table 1a. Distances of the pad rule
   :header-rows: 1
   :widths: 40 20 40

   * - Pair
     - Distance (um)
     - Derivation
   * - two pads of different nets
     - 0.48
     - pad 0.30 (Cnt.a + 2 Cnt.d) + Gat.b
   * - a pad and the gate of another net in another column
     - 0.395
     - pad/2 + Gat.a/2 + Gat.b
   * - a pad and the crossing of another net's wall
     - 0.34
     - M1.a + M1.b

A split column holds two pads at one x, which must stack. It is allowed only where two template heights 0.48 um apart give the NMOS half's pad Gat.d and Cnt.e from its diffusion and Gat.b from the PMOS half's stripe, and the PMOS half's pad the same on its side. With today's template that holds for any NMOS width and a PMOS width of 0.63 um or less (pads at 1.25 and 1.78 um), so a split column of the input inverters (0.67 and 0.92 um) is never drawn.

2.3 Wall rule
~~~~~~~~~~~~~

A signal net with contacts in both rows is a wall net. The model chooses for it a crossing, which is the position of one of its contacts, and the net's Metal1 stands there from its lowest NMOS contact row to its highest PMOS contact row. Every contact of another net and every other crossing keeps M1.a + M1.b (0.34 um) from it. A net with one terminal left of a crossing and one right of it must pass the wall in poly: it needs two gate columns on either side of the crossing with no gate of another net between them. A net could also pass on a template row outside the wall, but the devices sit on the outer edges of their bands, so the rows 0.42 and 2.46 um are legal for every contact and no row lies outside a wall. The router has no poly bar yet (section 3.1), so a placement in which a net passes a wall in poly cannot route until it has one. The drawing below therefore offers such placements only after every placement without one.

2.4 Density rule
~~~~~~~~~~~~~~~~

At every gate column, the signal nets with a terminal left of it and a terminal right of it must not outnumber the template's rows (7), because each of them needs a trunk row across the column.

2.5 Width and drawn placements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rules can trap a net at every width, so the generator first checks the template's largest width (24 sites). Where that is unsatisfiable, no placement exists, the report gives the optimum as null, and ``vialatch-gen`` stops with an error that names the traps of z3's unsatisfiable core (each trap is a net and the wall it cannot pass). Otherwise the least width is searched upward from the floor, and the first width at which z3 finds a placement is the placement optimum. The check at one site less is unsatisfiable, which is the proof written in the report, with the traps of its core.

At each width from the optimum up, placements are drawn by plain satisfiable checks. Each drawn placement is blocked before the next by its orders, orientations, shared columns and the order of its NMOS and PMOS gates. The first placement sets a scale: a bound on the total net span (the sum over signal nets of the distance between a net's outermost terminals) starts at half its span and rises in steps of an eighth of it (``span_steps`` is 4), so that short placements come first without any order being proved. When nothing is left under the bound, an unbounded check either finds that nothing is left at all or gives the next bound. The generator routes each drawn placement at 2 offsets (``offsets_per_placement``), at the left edge and at the right end of the room left in the cell, and the first width at which a placement routes is the routed width. There the drawing stops at the first route that leaves no contact out, or after 8 placements (``placements_per_width``), and the route with the fewest missing contacts, then the least wire, is kept.

A width at which the 8 placements ran out before the model became unsatisfiable is undecided, because placements were left that were never routed. The solve report lists, for every width tried, the placements drawn with their spans and the nets that pass a wall only in poly, the nets of the routing model's unsatisfiable cores, and whether the width is undecided. It names the undecided widths below the routed width, and a cell or case with any of them stays a miss in ``signoff/pending``. ``--placement-only`` stops after the proof and writes the report alone. A drawn placement is not packed to the left, since z3 leaves any room that the rules allow, but it keeps its row ends within the width.

3 Routing Model
---------------

3.1 Parts and options
~~~~~~~~~~~~~~~~~~~~~

The geometry of a placement fixes the Activ, the gate stripes and the terminals. A through column (NMOS and PMOS gates of one net) has one stripe across the gap. A half column or each half of a split column has a stripe that ends Gat.c past its device. Every shape that the router draws belongs to one net before the solver sees it, so the model holds no net variables and no connectivity constraints. Table 1 lists the parts of a net and their options.

.. list-table:: Table 1. Route parts
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Options
   * - diffusion contact
     - each run of neighbouring legal rows of the terminal, with a contact and a Metal1 landing laid across on each row and a Metal1 bar in the column between them; a supply terminal's option also draws the strap to its rail
   * - gate pad
     - each pad height of the template with each pad offset, and each offset within the largest one that puts the pad on a Metal2 track; the option draws the poly square, a poly neck from a half column's stripe, the contact and the upright landing
   * - access point
     - an upright Via1 landing on a Metal2 track and a routing row, at most one of each; upright landings of one pin on neighbouring rows of a track are joined by a bar
   * - trunk
     - one row for each trunk of a net and an extent over the net's columns, held as order variables (the left end at or left of a column, the right end at or right of it) with one segment item for each pair of neighbouring columns on each row
   * - stub
     - one piece for each row that a stub passes, from an option's Metal1 to its trunk row; the piece to row r exists when the option is chosen and the trunk lies at r or beyond, so a longer stub reuses the pieces of a shorter one
   * - dogleg
     - a second trunk on another row, joined to the first by a stub in one column; their number is ``doglegs`` in the template, now 0

Each option has one Boolean. Each part has exactly one option, an access point at most one, and each pin needs at least two access points, counted as points on a track and row. An option in a column needs its trunk to cover that column. An access point must lie within ``access_reach`` rows (2) of its trunk, because a landing on the row beside its own trunk leaves a notch of 0.115 um that no option fills.

3.2 Conflicts
~~~~~~~~~~~~~

Conflicts are computed in C++ from the kit's rule values. Two shapes of different nets on one layer that touch are a short. Two shapes that do not touch but lie closer than the layer's spacing (M1.b, Gat.b, Cnt.b) are a spacing conflict. The two cases are found by two separate tests and counted apart in the solve report, so that a dropped spacing rule leaves a gap that DRC measures and never a short. Across layers, a gate pad keeps Gat.d from Activ, its contact keeps Cnt.e from Activ, and pad poly keeps Cnt.f from diffusion contacts. Two shapes of one net that lie closer than the spacing without touching form a notch, and their clause allows them only together with an option of the net that fills the gap between them.

An option that meets a fixed shape (rails, Activ, stripes) or leaves the cell's keep-out is dropped before the solve, and a part left with no option ends the attempt without a z3 call. Every other conflicting pair gives one clause over its two items. A pair is skipped where the two items cannot be drawn together (their deciding variables lie in one exactly-one group), and where an option that one of them implies (its part's option, or the shorter piece of its stub) already conflicts with the other. Candidate pairs are found by a sweep in x over each item's reach.

3.3 Selection
~~~~~~~~~~~~~

z3 solves the Boolean model with its finite-domain solver (``QF_FD``), with the exactly-one, at-most-one and at-least-two groups as cardinality constraints. An attempt first checks that any choice routes. The contacts left out of their legal rows and then the wire length are each minimised by a binary search over pseudo-Boolean bounds, and each search ends with an unsatisfiable check one unit below the optimum, which is the proof written in the report. The wire length is the sum of the chosen options' centre-line lengths: trunk segments, stub pieces, contact bars, straps and pad offsets. The proof holds over the options of the model, not over every possible drawing of Metal1. After the solve, every Metal1 island of a signal net is checked against M1.d, and an island under it fails the attempt.

At each width the generator routes every drawn placement at its offsets and keeps the route with the fewest missing contacts and then the least wire. The solve report lists every attempt with its width, placement, offset, result and reason, parts, options, items, variables, dropped options, structure, short, spacing and notch clauses, z3 checks and largest resource count, and seconds. A cell that does not route up to the largest width ends with a message that counts the attempts and their reasons. ``--max-sites N`` lowers the largest width for one run, and ``--verbose`` prints each attempt as it ends.

The first router of the project held an integer net variable on every point of a grid of columns and rows and proved connectivity by levels. It routed vi_tie in 83 to 114 s and gave no result for case_latch8 in 25 minutes, because each placement at a narrow width took about a minute to prove unroutable. It was replaced by the model above.

4 Placement Cases
-----------------

The cases of Table 1 are netlists written for the generator's tests (``tests/cases/placement``), together with the library's cells of 8 transistors or fewer. Each is placed by ``vialatch-gen --placement-only`` and confirmed by ``vialatch-enum``. The z3 columns give the number of width checks (the optimum and the one below it) and the largest resource count of either, and the time is the whole placement run.

.. list-table:: Table 1. Placement optimum of each case
   :header-rows: 1
   :widths: 22 12 12 18 12 12 12

   * - Cell or case
     - Transistors
     - Optimum (sites)
     - Proof
     - Width checks
     - Largest count
     - Time (s)
   * - case_nand2
     - 4
     - 4
     - unsat at 3
     - 2
     - 6624
     - 0.05
   * - case_nor2
     - 4
     - 4
     - unsat at 3
     - 2
     - 6490
     - 0.06
   * - case_inv_folded
     - 4
     - 4
     - unsat at 3
     - 2
     - 6681
     - 0.06
   * - case_two_pairs
     - 4
     - 7
     - unsat at 6
     - 2
     - 15201
     - 0.05
   * - case_split_stacks
     - 4
     - 3
     - unsat at 2
     - 2
     - 6851
     - 0.06
   * - case_aoi21
     - 6
     - 5
     - unsat at 4
     - 2
     - 23238
     - 0.07
   * - case_mux2_tg
     - 6
     - 6
     - unsat at 5
     - 2
     - 17024
     - 0.06
   * - case_aoi22
     - 8
     - 6
     - unsat at 5
     - 2
     - 68537
     - 0.09
   * - vi_inv_1
     - 2
     - 3
     - unsat at 2
     - 2
     - 911
     - in the full run
   * - vi_tie
     - 3
     - 4
     - unsat at 3
     - 2
     - 3432
     - in the full run

case_two_pairs is the row of the first design review's finding O5. Every unshared terminal reaches 0.34 um past its gate, so it needs 3.06 um, which is 7 sites, where the 0.23 um of Act.c alone would give 2.62 um and 6 sites. case_split_stacks needs split columns for its 3 sites. With every gate of one row kept 0.31 um from those of the other it needs 5 sites, and a unit test of the enumerator holds both answers.

The enumerator agreed with every optimum of Table 1. The figures come from ``make prove`` on 2026-12-19 on commit eda64e1, and the enumerator confirmed every case again in the CI run named in "ViaLatch CI Budget". A planted fault, ``width_objective_low``, makes the generator report one site less than it proved, and the faults check of signoff shows that ``make prove`` then fails with "report below the enumerated optimum".

5 Routed Cells and Cases
------------------------

The figures of Tables 3 and 4 come from one run of each cell and case on one core (``taskset -c 0``), one after the other, with the generator of commit 0d06d7d on 2026-12-20. The three routing cases of 8 transistors were run with ``--max-sites 10``, as ``make cases`` runs them. The tap and fills are drawn from the template and take under 0.03 s each.

Table 3 gives the placement optimum and the routed width beside the nearest kit cell, with the attempts made and the time of the whole run.

.. list-table:: Table 3. Routed width and time
   :header-rows: 1
   :widths: 22 10 12 12 20 12 12

   * - Cell or case
     - Transistors
     - Placement optimum (sites)
     - Routed (sites)
     - Nearest kit cell (sites)
     - Attempts (routed)
     - Time (s)
   * - vi_tie
     - 3
     - 4
     - 4
     - sg13g2_tiehi (4)
     - 4 (4)
     - 1.88
   * - vi_inv_1
     - 2
     - 3
     - 3
     - sg13g2_inv_1 (3)
     - 8 (8)
     - 2.22
   * - case_nand2
     - 4
     - 4
     - 4
     - sg13g2_nand2_1 (4)
     - 8 (3)
     - 4.92
   * - case_one_column_pin
     - 6
     - 5
     - 6
     - sg13g2_or2_1 (5)
     - 32 (2)
     - 24.35
   * - case_inverter_pair
     - 8
     - 7
     - 9
     - two sg13g2_buf_1 (8)
     - 48 (1)
     - 61.85
   * - case_latch8
     - 8
     - 5
     - none up to 10
     - none (latch core only)
     - 83 (0)
     - 128.80

Table 4 gives the size of the routing model of the route that was kept: its parts and options, the items (options, stub pieces, trunk segments and access bars), the Boolean variables, the options dropped against fixed shapes, and the clauses of structure, shorts, spacings and notches. The z3 columns give the checks of the whole run and the largest resource count of any of them.

.. list-table:: Table 4. Routing model of the kept route
   :header-rows: 1
   :widths: 20 8 8 8 9 8 17 10 12

   * - Cell or case
     - Parts
     - Options
     - Items
     - Variables
     - Dropped
     - Clauses (structure, short, spacing, notch)
     - z3 checks
     - Largest count
   * - vi_tie
     - 63
     - 107
     - 747
     - 912
     - 33
     - 2546, 3802, 3795, 5607
     - 66
     - 679136
   * - vi_inv_1
     - 47
     - 74
     - 471
     - 580
     - 16
     - 1596, 1947, 1510, 3963
     - 126
     - 421460
   * - case_nand2
     - 91
     - 135
     - 891
     - 1093
     - 28
     - 3042, 6831, 5507, 8232
     - 64
     - 999030
   * - case_one_column_pin
     - 137
     - 206
     - 1394
     - 1689
     - 39
     - 4719, 11804, 9456, 10141
     - 77
     - 1515187
   * - case_inverter_pair
     - 271
     - 359
     - 2382
     - 2911
     - 36
     - 8146, 27698, 19411, 13344
     - 90
     - 3934233

Every library cell keeps its width. vi_tie generates in 1.9 s on one core, where the grid router took 83 to 114 s. vi_inv_1 leaves one legal contact out (the second contact of its PMOS drain), because the access landing of Y on track 1.20 and row 2.12 would leave a notch against a contact landing on row 2.46. The grid router drew every contact of vi_inv_1. case_nand2 leaves one contact out as well.

case_one_column_pin is a two-input OR whose pin D is one gate column between the NMOS and the PMOS stubs of the NOR output (finding R4). It routes one site over its placement optimum, and D takes its two access points on one row at two tracks. case_inverter_pair routes at 9 sites on a placement that separates the two input inverters, so the arrangement [GN, G, VSS, D, DN] of finding R2 was not drawn and its pads were not tried. That is listed as a miss.

case_latch8 does not route from 5 to 10 sites. Of the 83 attempts (42 placements), 81 were unsatisfiable and 2 had no legal pad for X. Two of the drawn placements were printed and read. In the first one at 10 sites, the node n1 of the feedback stack has terminals at both ends of the NMOS row, and X has contacts in both rows between them, so X's crossing of the gap is a wall that n1 cannot pass in Metal1 or poly. In the seventh at 8 sites, D connects an NMOS terminal left of X's NMOS contact with a PMOS terminal right of X's PMOS contact, so D and X cross. The placements are drawn from the most aligned gates down, and nothing in the placement model keeps a net's terminals on one side of another net's wall. The routing probes found the same traps ("Routing Probes of the 7-Track Template", section 3). The wall rule of the placement model, in the next part of step 3, is the fix, and the case stays a miss until then.

Every attempt that failed on these cases ended within 2.2 s, 1.2 s on average for case_latch8 and case_inverter_pair (a second run of case_latch8 on one core with ``--verbose``). A profile of one attempt of case_latch8 at 7 sites put about 0.4 s into the conflict computation and 0.8 s into z3, much of it in building and rewriting the model rather than in search. An unsatisfiable attempt costs about as much as one that routes, so the time of a case grows with the number of attempts.

Split columns are placed and can now take a pad on each half, but no cell of the library needs one, and no split column has been routed and checked by DRC and LVS.
