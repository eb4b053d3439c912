ViaLatch Layout Generator
=========================

1 Design
--------

``vialatch-gen`` turns a cell's schematic (``cells/NAME.spice``) into its GDS, its LEF abstract and a solve report, using the template of "ViaLatch Cell Template" and the kit's rule values, which it reads by name. Placement is solved in z3 through its C++ interface. Routing is track assignment over route parts: the generator builds every option of every part of every net in C++, computes the conflicts between options from the kit's rules, and lets z3 choose one option for each part. Width in sites is minimised first, then the Metal2 walls where they are allowed (section 3.4), then the contacts left out of their legal rows, then wire length, and each optimum is closed by an unsatisfiable check one step below it. Every z3 check runs under a resource count (``rlimit``) and a fixed seed from the template. A routing check that gives no answer within its count ends the run with the cell, the stage and the count in the message; a placement check that gives none makes its width undecided (section 3.4).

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

Every gate column holds one pad for each gate net in it, whose centre lies within the template's largest pad offset (0.17 um) of the column. Table 1 gives the distances that the pads keep. They come from the kit's rules and the template, and the pad heights do not enter them, because the four pad heights lie within 0.48 um of each other apart from the pair 1.10 and 1.78 (finding W4).

.. list-table:: Table 1. Distances of the pad rule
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

A signal net with contacts in both rows is a wall net. The model chooses for it a crossing, which is the position of one of its contacts, and the net's Metal1 stands there from its lowest NMOS contact row to its highest PMOS contact row. Every contact of another net and every other crossing keeps M1.a + M1.b (0.34 um) from it. A net with one terminal left of a crossing and one right of it must pass the wall in poly: it needs two gate columns on either side of the crossing with no gate of another net between them. A net could also pass on a template row outside the wall. The wall reaches a row where any finger of the wall net could hold a contact on it, judged by the finger's own width. The devices sit on the outer edges of their bands, so row 0.42 um is legal on any NMOS finger of 0.30 um or more and row 2.46 um on any PMOS finger of 0.32 um or more, and no row lies outside the wall of any cell or case. The router draws such a pass as a poly bar in the gap (section 3.1, Table 2). The drawing below offers placements with a pass only after every placement without one, because each pass costs a bar at a pad height.

2.4 Density rule
~~~~~~~~~~~~~~~~

At every gate column, the signal nets with a terminal left of it and a terminal right of it must not outnumber the template's rows (7), because each of them needs a trunk row across the column.

2.5 Width and drawn placements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rules can trap a net at every width, so the generator first checks the largest width it will route in Metal1 and poly: the template's largest width (24 sites) for ``--placement-only`` and for a cell with no kit cell named, or the kit cell's width (section 3.4). Where that is unsatisfiable, no placement exists there, the report gives the optimum as null with the traps of z3's unsatisfiable core (each trap is a net and the wall it cannot pass), and a full run goes on to the Metal2 stage; it stops with an error only where no placement exists with Metal2 walls either. Otherwise the least width is searched upward from the floor, and the first width at which z3 finds a placement is the placement optimum. The check at one site less is unsatisfiable, which is the proof written in the report, with the traps of its core.

At each width from the optimum up, placements are drawn by plain satisfiable checks. Each drawn placement is blocked before the next by its orders, orientations, shared columns and the order of its NMOS and PMOS gates. The first placement sets a scale: a bound on the total net span (the sum over signal nets of the distance between a net's outermost terminals) starts at half its span and rises in steps of an eighth of it (``span_steps`` is 4), so that short placements come first without any order being proved. When nothing is left under the bound, an unbounded check either finds that nothing is left at all or gives the next bound. The generator routes each drawn placement at 2 offsets (``offsets_per_placement``), at the left edge and at the right end of the room left in the cell, and the first width at which a placement routes is the routed width. There the drawing stops at the first route that leaves no contact out, or after 8 placements (``placements_per_width``), and the route with the fewest missing contacts, then the least wire, is kept.

A width at which the 8 placements ran out before the model became unsatisfiable is undecided, because placements were left that were never routed. The solve report lists, for every width tried, the placements drawn with their spans and the nets that pass a wall only in poly, the nets of the routing model's unsatisfiable cores, and whether the width is undecided. It names the undecided widths below the routed width, and a cell or case with any of them stays a miss in ``signoff/pending``. ``--placement-only`` stops after the proof and writes the report alone. A drawn placement is not packed to the left, since z3 leaves any room that the rules allow, but it keeps its row ends within the width.

3 Routing Model
---------------

3.1 Parts and options
~~~~~~~~~~~~~~~~~~~~~

The geometry of a placement fixes the Activ, the gate stripes and the terminals. A through column (NMOS and PMOS gates of one net) has one stripe across the gap. A half column or each half of a split column has a stripe that ends Gat.c past its device. Every shape that the router draws belongs to one net before the solver sees it, so the model holds no net variables and no connectivity constraints. Table 2 lists the parts of a net and their options.

.. list-table:: Table 2. Route parts
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Options
   * - diffusion contact
     - each run of neighbouring legal rows of the terminal, with a contact and a Metal1 landing laid across on each row and a Metal1 bar in the column between them; a supply terminal's option also draws the strap to its rail
   * - gate pad
     - each pad height of the template with each pad offset, and each offset within the largest one that puts the pad on a Metal2 track; the option draws the poly square, a poly neck from a half column's stripe, the contact and the upright landing
   * - access point
     - an upright Via1 landing on a Metal2 track and a routing row, at most one of each; upright landings of one pin on neighbouring rows of a track are joined by a bar; the option also holds the Via1 and a Metal2 pad of the pin (0.20 by 0.29 um) for the conflict test only, which are never drawn (finding W1)
   * - trunk
     - one row for each trunk of a net and an extent over the net's columns, held as order variables (the left end at or left of a column, the right end at or right of it) with one segment item for each pair of neighbouring columns on each row
   * - stub
     - one piece for each row that a stub passes, from an option's Metal1 to its trunk row; the piece to row r exists when the option is chosen and the trunk lies at r or beyond, so a longer stub reuses the pieces of a shorter one
   * - dogleg
     - a second trunk on another row, joined to the first by a stub in one column; their number is ``doglegs`` in the template, now 0
   * - poly bar
     - a poly run of gate length at each pad height, from one gate column of the net to another with no gate of another net between them, with necks from half-column stripes; it serves the second column in place of that column's pad, which then needs no stub to a trunk, and the first column's own pad must be drawn
   * - Metal2 wall
     - in the Metal2 stage only (section 3.4), for a wall net: a second trunk above the first, joined to it by a vertical Metal2 segment on one of the cell's tracks; each end is a Via1 with its flat Metal1 landing and Metal2 end on a wall row of the template, on the row or 0.025 um above or below it, and each trunk must cover the track

Each option has one Boolean. Each part has exactly one option, an access point at most one, and each pin needs at least two access points, counted as points on a track and row. An option in a column needs its trunk to cover that column. An access point must lie within ``access_reach`` rows (2) of its trunk, because a landing on the row beside its own trunk leaves a notch of 0.115 um that no option fills.

3.2 Conflicts
~~~~~~~~~~~~~

Conflicts are computed in C++ from the kit's rule values. Two shapes of different nets on one layer that touch are a short. Two shapes that do not touch but lie closer than the layer's spacing (M1.b, Gat.b, Cnt.b) are a spacing conflict. The two cases are found by two separate tests and counted apart in the solve report, so that a dropped spacing rule leaves a gap that DRC measures and never a short. Across layers, a gate pad keeps Gat.d from Activ, its contact keeps Cnt.e from Activ, and pad poly keeps Cnt.f from diffusion contacts. Two shapes of one net that lie closer than the spacing without touching form a notch, and their clause allows them only together with an option of the net that fills the gap between them.

An option that meets a fixed shape (rails, Activ, stripes) or leaves the cell's keep-out is dropped before the solve, and a part left with no option ends the attempt without a z3 call. Every other conflicting pair gives one clause over its two items. A pair is skipped where the two items cannot be drawn together (their deciding variables lie in one exactly-one group), and where an option that one of them implies (its part's option, or the shorter piece of its stub) already conflicts with the other. Candidate pairs are found by a sweep in x over each item's reach.

3.3 Selection
~~~~~~~~~~~~~

z3 solves the Boolean model with its finite-domain solver (``QF_FD``), with the exactly-one, at-most-one and at-least-two groups as cardinality constraints. An attempt first checks that any choice routes. The Metal2 walls (where the stage allows them), then the contacts left out of their legal rows and then the wire length are each minimised by a binary search over pseudo-Boolean bounds, and each search ends with an unsatisfiable check one unit below the optimum, which is the proof written in the report. The wire length is the sum of the chosen options' centre-line lengths: trunk segments, stub pieces, contact bars, straps and pad offsets. The proof holds over the options of the model, not over every possible drawing of Metal1. After the solve, every Metal1 island of a signal net is checked against M1.d, and an island under it fails the attempt.

At each width the generator routes the drawn placements at their offsets as section 2.5 gives, and keeps the route with the fewest Metal2 walls, then the fewest missing contacts and then the least wire. Each net's parts are required only under an assumed literal of the net, so an unsatisfiable attempt names the nets of z3's unsatisfiable core (minimised by z3), and the report gives them for the attempt and counted for the width. The solve report lists every attempt with its width, placement, offset, result and reason, failing nets, parts, options, items, variables, dropped options, structure, short, spacing and notch clauses, z3 checks and largest resource count, and seconds. A cell that does not route up to the largest width ends with a message that counts the attempts and their reasons, writes no GDS and no LEF, and writes its solve report with every width tried, so that the traps and the failing nets of a miss can be read from it. ``--max-sites N`` lowers the largest width for one run, and ``--verbose`` prints each attempt as it ends.

The first router of the project held an integer net variable on every point of a grid of columns and rows and proved connectivity by levels. It routed vi_tie in 83 to 114 s and gave no result for case_latch8 in 25 minutes, because each placement at a narrow width took about a minute to prove unroutable. It was replaced by the model above.

3.4 Metal2 Walls
~~~~~~~~~~~~~~~~

A cell is first routed in Metal1 and poly, from its placement optimum up to a reference width: the width of the kit cell named by ``--kit-cell`` (read from the kit's standard-cell LEF), or, with none named, the largest width of the run. Only where no placement routes up to that width does a second stage allow Metal2 walls ("ViaLatch Architecture", sections 2.3 and 3.4). The solve report gives both stages with the widths each tried, and the reason the second stage ran.

In the second stage the placement model may release the wall of any wall net: a released wall keeps none of the wall rule's constraints (its crossing, the 0.34 um that other contacts, crossings and pads keep from it, and the traps behind it). The stage draws placements at each width from the row span bound up, and the first check at each width is the placement model's own, so a width with no placement is proved so by that check. The route model then holds, for each wall net, a second trunk and a Metal2 wall as Table 2 gives, with conflicts on Metal1, Via1 (V1.b) and Metal2 (Mn.b) like every other option, and the Metal2 walls are minimised before the missing contacts and the wire, each closed by an unsatisfiable check one below. A Via1 may sit on its row or be shifted by 0.025 um (V1.a/2 + V1.c - M1.a/2) up or down, so that its flat landing lines up with one edge of the row's wire and reaches only the row on the other side; a centred landing reaches both ("Routing Probes of the 7-Track Template", finding 8). The template's wall rows and the clearances to the rails are given in "ViaLatch Cell Template", section 5a.

Where the placement model runs out of its count (``rlimit_placement``) in either stage, the widths concerned are undecided, which the report says, and the run goes on: in the first stage the cell moves to the Metal2 stage, and in the second the width is left and the next one drawn. An undecided width stays a miss in ``signoff/pending``, as one whose drawing count ran out. This differs from the plan's section 3.4, under which an exhausted count ends the run; without it, none of the four latch-class cases would ever reach the Metal2 stage, because the Metal1 and poly placement model gives no answer within its count at any of their kit widths (section 5).

``--metal2-wall NET`` makes a wall net cross on Metal2 by the designer's choice, with the first stage left out. It is used by case_wall_inverter, so that the kit's DRC, LVS and LEF checks and the abutment check judge a wall. ``--min-sites N`` leaves out every width under N in both stages; CI uses it to route the latch-class cases at their kit widths alone. The GDS holds the wall's Via1 and its Metal2 as one rectangle on its track, and the LEF covers that rectangle with an obstruction on Metal2 and nothing more.

4 Placement Cases
-----------------

The cases of Table 3 are netlists written for the generator's tests (``tests/cases/placement`` and ``tests/cases/routing``), together with the library's cells of 8 transistors or fewer. Each was placed by ``vialatch-gen --placement-only`` with the generator of commit 8fe374d on 2026-12-20, one after the other on one core. The column of pitch rules gives the optimum before the pad, wall and density rules, from the previous table of this section. For the cases of 12 transistors or more it is the project's placement optimum given in "Routing Probes of the 7-Track Template", Table 1. The width checks are the check at one site under the floor, the check at the largest width and the checks from the floor up, and the largest count is that of any one of them.

.. list-table:: Table 3. Placement optimum of each case
   :header-rows: 1
   :widths: 22 10 12 12 16 10 12 10

   * - Cell or case
     - Transistors
     - Pitch rules only (sites)
     - Optimum (sites)
     - Proof
     - Width checks
     - Largest count
     - Time (s)
   * - vi_tie
     - 3
     - 4
     - 4
     - unsat at 3
     - 3
     - 15883
     - 0.08
   * - vi_inv_1
     - 2
     - 3
     - 3
     - unsat at 2
     - 3
     - 4632
     - 0.11
   * - case_nand2
     - 4
     - 4
     - 4
     - unsat at 3
     - 3
     - 21048
     - 0.14
   * - case_nor2
     - 4
     - 4
     - 4
     - unsat at 3
     - 3
     - 23958
     - 0.09
   * - case_inv_folded
     - 4
     - 4
     - 4
     - unsat at 3
     - 3
     - 16512
     - 0.08
   * - case_two_pairs
     - 4
     - 7
     - 7
     - unsat at 6
     - 3
     - 64785
     - 0.16
   * - case_split_stacks
     - 4
     - 3
     - 4
     - unsat at 3
     - 4
     - 24038
     - 0.15
   * - case_aoi21
     - 6
     - 5
     - 5
     - unsat at 4
     - 3
     - 113394
     - 0.20
   * - case_one_column_pin
     - 6
     - 5
     - 5
     - unsat at 4
     - 3
     - 90878
     - 0.25
   * - case_mux2_tg
     - 6
     - 6
     - none
     - unsat at 24
     - 2
     - 653443
     - 1.47
   * - case_aoi22
     - 8
     - 6
     - 6
     - unsat at 5
     - 3
     - 644256
     - 0.53
   * - case_inverter_pair
     - 8
     - 7
     - 7
     - unsat at 6
     - 3
     - 674973
     - 0.71
   * - case_latch8
     - 8
     - 5
     - 8
     - unsat at 7
     - 6
     - 2283728
     - 5.64
   * - case_mux12
     - 12
     - 8
     - no answer
     - count out at 24
     - 1
     - 2e7
     - 14.41
   * - case_latch14
     - 14
     - 10
     - no answer
     - count out at 24
     - 1
     - 2e7
     - 14.42
   * - case_icg16
     - 16
     - 11
     - no answer
     - count out at 10
     - 1
     - 2e7
     - 13.28
   * - case_latchr18
     - 18
     - 13
     - no answer
     - count out at 12
     - 1
     - 2e7
     - 15.85

The three rules widen three cases. case_latch8 goes from 5 to 8 sites. At 7 sites the traps of z3's unsatisfiable core are G, GN and Q behind D, G behind Q, and D, G and GN behind X. case_split_stacks goes from 3 to 4 sites: Y crosses the gap at the left end of both stacks, so the first pads keep 0.34 um right of it, and the pads of the next column need 0.48 um from them while keeping 0.395 um from the first stripe. Its split columns are still legal at 0.40 and 0.60 um. case_mux2_tg has no placement at any width. A0, A1 and Y each have contacts in both rows and no gate, so none of them can pass another's wall in poly, and the core names A1, SN and Y behind A0, A0 and Y behind SN, and A0, S and SN behind Y.

The four cases of 12 to 18 transistors get no answer within the template's count of 2e7 for one check. A scratch program that ran the placement model of this change (before its trap literals were added) at 24 sites with a count of 4e9 (outside CI, one core each, with other runs on the machine) found case_mux12 unsatisfiable in 65 s (count 6.3e7) and case_latch14 in 522 s (count 4.5e8), so neither has a placement at any width. case_icg16 and case_latchr18 gave no answer at 24 sites within 15 minutes there, and ``vialatch-gen --placement-only`` with a template copy whose count is 4e9 gave no answer for either within 60 minutes. In the template's count, both stop at the check one site under their row span bound (10 and 12 sites), which the bound already excludes. A build that made that check with the pitch rules alone still got no answer within the count for either case, so it was not kept. A second version of the model, which added each trap constraint only once a model broke it, took 69 s on case_mux12 and about the same time on case_latch8, so it was not kept. The count stays 2e7, and the cases stay misses (misses:placement_count).

The enumerator, which derives the three rules again in its own code, agreed with every optimum of Table 3 for the cells and cases of 8 transistors or fewer, including the absence of a placement for case_mux2_tg up to 24 sites (``make prove`` on commit 8fe374d). It searches the orders, orientations and column orders, and for each structure under its best width solves the positions exactly as difference constraints on the 5 nm grid, splitting every rule into the ways of keeping it. In the CI run of commit 804d61f, ``make prove`` took 17 s for the 2 cells and 11 cases, with the generator's placement runs ("ViaLatch CI Budget"). A planted fault, ``width_objective_low``, makes the generator report one site less than it proved, and the faults check of signoff shows that ``make prove`` then fails with "report below the enumerated optimum".

5 Routed Cells and Cases
------------------------

The figures of Tables 4 and 5 come from one run of each cell and case with the generator of commit 8fe374d on 2026-12-20, one after the other on one core (``taskset``), with other runs on the machine's other cores. Every case was tried up to the template's largest width of 24 sites. The tap and fills are drawn from the template and take under 0.03 s each. case_mux12, case_latch14, case_icg16 and case_latchr18 have no row, because no placement of them is decided within the template's count (section 4).

Table 4 gives the placement optimum and the routed width beside the nearest kit cell, with the undecided widths below the routed width, the placements drawn, the attempts made (a placement at one offset) and the time of the whole run.

.. list-table:: Table 4. Routed width and time
   :header-rows: 1
   :widths: 20 9 11 11 17 11 9 11 9

   * - Cell or case
     - Transistors
     - Placement optimum (sites)
     - Routed (sites)
     - Nearest kit cell (sites)
     - Undecided widths (sites)
     - Placements drawn
     - Attempts (routed)
     - Time (s)
   * - vi_tie
     - 3
     - 4
     - 4
     - sg13g2_tiehi (4)
     - none
     - 1
     - 2 (2)
     - 1.09
   * - vi_inv_1
     - 2
     - 3
     - 3
     - sg13g2_inv_1 (3)
     - none
     - 8
     - 16 (4)
     - 5.82
   * - case_nand2
     - 4
     - 4
     - 4
     - sg13g2_nand2_1 (4)
     - none
     - 6
     - 12 (5)
     - 8.68
   * - case_split_stacks
     - 4
     - 4
     - 5
     - none
     - none
     - 2
     - 4 (1)
     - 6.33
   * - case_one_column_pin
     - 6
     - 5
     - 5
     - sg13g2_or2_1 (5)
     - none
     - 2
     - 4 (2)
     - 4.58
   * - case_inverter_pair
     - 8
     - 7
     - 9
     - two sg13g2_buf_1 (8)
     - 8
     - 13
     - 26 (2)
     - 45.51
   * - case_latch8
     - 8
     - 8
     - none up to 24
     - none (latch core only)
     - 9 to 24
     - 129
     - 258 (0)
     - 1080.66

Table 5 gives the size of the routing model of the route that was kept: its parts and options, the items (options, stub pieces, trunk segments and access bars), the Boolean variables, the options dropped against fixed shapes, and the clauses of structure, shorts, spacings and notches. The z3 columns give the checks of the whole run, placement drawing included, and the largest resource count of any one of them.

.. list-table:: Table 5. Routing model of the kept route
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
     - 2546, 3802, 3796, 5613
     - 44
     - 459918
   * - vi_inv_1
     - 47
     - 74
     - 471
     - 580
     - 16
     - 1596, 1947, 1510, 3963
     - 556
     - 496147
   * - case_nand2
     - 92
     - 159
     - 1093
     - 1307
     - 46
     - 3652, 8298, 7475, 16156
     - 102
     - 1070443
   * - case_split_stacks
     - 183
     - 259
     - 1758
     - 2147
     - 50
     - 6013, 26040, 21161, 16453
     - 27
     - 2343060
   * - case_one_column_pin
     - 116
     - 198
     - 1409
     - 1686
     - 61
     - 4733, 12447, 10826, 15699
     - 45
     - 1258329
   * - case_inverter_pair
     - 272
     - 360
     - 2383
     - 2912
     - 36
     - 8146, 28267, 19067, 12870
     - 95
     - 2775885

Every library cell keeps its width, and vi_inv_1 still leaves one legal contact out (the second contact of its PMOS drain), because the access landing of Y would leave a notch against it. It draws all 8 placements at 3 sites in search of a route with every contact, which is why it takes 5.8 s. case_one_column_pin now routes at its placement optimum of 5 sites, the width of sg13g2_or2_1, where the placements of the earlier generator needed 6. case_split_stacks routes at 5 sites with a split column (the NMOS gate of A under the PMOS gate of C), and it is clean in DRC, LVS, LEF and abutment in the CI run of commit 804d61f ("ViaLatch CI Budget"), as are case_nand2, case_one_column_pin and case_inverter_pair. Its one placement at 4 sites does not route. case_inverter_pair still routes at 9 sites, on a placement with a diffusion break between every two of its inverters, so the arrangement [GN, G, VSS, D, DN] of finding R2 has still not been routed (misses:routing_case_inverter_pair_arrangement). Its 4 placements at 7 sites pair each input inverter with its load inverter, and none routes. At 8 sites 8 placements did not route and more were left, so 8 sites is undecided. A second run with a template copy that draws 40 placements per width (``placements_per_width``) routed none of 40 placements at 8 sites either, and 8 sites stayed undecided.

case_latch8 does not route at any width from 8 to 24 sites. One placement exists at 8 sites, and 8 were drawn at each wider width. In every one of the 129 placements, Q passes behind X's wall only in poly, and in some X also passes behind Q's. The drawing offers placements without such a pass first, and there were none at any width, so the cross-coupled pair of the latch core needs a poly bar or a Metal2 wall in this template. The nets of the routing model's unsatisfiable cores are mostly Q, X and the clocks G and GN. Every width above 8 is undecided, because more placements were left. A run that drew 40 placements at 9 sites routed none of them, and every one passed Q behind X's wall in poly.

The poly bar of Table 2 was built after the run of Tables 4 and 5. With it (runs of the commit that adds the bar, with ``--max-sites 10``, outside CI), case_one_column_pin takes one bar (y 1.10 um, from x 1.48 to 1.95 um) and its wire falls from 10.125 um to 9.695 um at the same 5 sites, and it stays clean in DRC, LVS, LEF and abutment in the CI run of that commit (87fb51d), with case_nand2, case_split_stacks and case_inverter_pair. vi_tie, vi_inv_1, case_nand2 and case_split_stacks keep their widths, wire and missing contacts and take no bar. case_latch8 still does not route from 8 to 10 sites. At 8 sites its core no longer holds Q but GN and X. In that one placement the transmission gate's X contacts stand one above the other at x 0.765 um, so X's stubs there close the gap, and GN's two gates lie at 0.51 and 2.04 um, on either side of them. The wall rule gives each wall net one crossing (X's is at 2.295 um) and does not count a second column where the net's own contacts meet, although the router, with one trunk a net, walls it off as well. That is a finding for the Metal2 walls of the next part of step 3. The case stays a miss (misses:routing_case_latch8).

In the runs of Tables 4 and 5, the failed attempts of the 8-transistor cases took 1 to 2 s each. An unsatisfiable attempt costs about as much as one that routes, so the time of a case is set by the number of placements and offsets tried before one routes.

5a Routing with Metal2 Walls
----------------------------

Tables 4 and 5 were measured before the Metal2 walls. Table 7 gives every cell and case again with the generator of commit 46ca88c, which holds the walls (section 3.4), flat pad landings on rows, split-column pads drawn on to their stripes, and wall Via1 rows apart from their trunks' rows. Each run was made on 2026-12-20 outside CI, one process each, with about ten runs at a time on the machine's 8 cores, so the times are those of a loaded machine. The cells were run as ``make cells`` runs them, and the cases of 8 transistors or fewer with ``--max-sites 10``. The four latch-sized cases were run twice: at their kit cell's width alone (``--min-sites`` and ``--max-sites`` at that width, as CI runs them but with the template's 8 placements a width) and over every width up to 24 sites. The run of case_latch14 over every width is that of commit 3bfa565, which holds the walls without the last three changes, because the run of commit 46ca88c had not ended when this document was written; the run of case_mux12 over every width had not ended for either commit (over 50 minutes), so it has no row.

.. list-table:: Table 7. Cells and cases with Metal2 walls allowed
   :header-rows: 1
   :widths: 17 12 10 12 9 14 10 8 8

   * - Cell or case
     - Placement optimum in Metal1 and poly (sites)
     - Routed (sites)
     - Kit cell (sites)
     - Metal2 walls
     - Undecided widths
     - Placements, attempts
     - Time (s)
     - Commit
   * - vi_tie
     - 4
     - 4
     - sg13g2_tiehi, 4
     - 0
     - none
     - 1, 2
     - 2.2
     - 46ca88c
   * - vi_inv_1
     - 3
     - 3
     - sg13g2_inv_1, 3
     - 0
     - none
     - 8, 16
     - 19.1
     - 46ca88c
   * - case_nand2
     - 4
     - 4
     - sg13g2_nand2_1, 4
     - 0
     - none
     - 6, 12
     - 20.0
     - 46ca88c
   * - case_one_column_pin
     - 5
     - 5
     - sg13g2_or2_1, 5
     - 0
     - none
     - 3, 6
     - 13.3
     - 46ca88c
   * - case_split_stacks
     - 4
     - 5
     - none
     - 0
     - none
     - 2, 4
     - 12.4
     - 46ca88c
   * - case_wall_inverter
     - 4
     - 4
     - none
     - 1, by choice
     - none
     - 1, 2
     - 8.0
     - 46ca88c
   * - case_inverter_pair
     - 7
     - 9
     - two sg13g2_buf_1, 8
     - 0
     - 8
     - 13, 26
     - 79.7
     - 46ca88c
   * - case_latch8
     - 8
     - none up to 10
     - none
     - none
     - 9 and 10 in Metal1 and poly, 6 to 10 with walls
     - 58, 115
     - 2458.5
     - 46ca88c
   * - case_mux2_tg
     - none up to 10
     - none up to 10
     - none
     - none
     - 6 to 10
     - 40, 80
     - 2429.3
     - 46ca88c
   * - case_mux12, kit width
     - no answer within the count
     - none at 10
     - sg13g2_mux2_1, 10
     - none
     - 10
     - 8, 16
     - 949.9
     - 46ca88c
   * - case_latch14, kit width
     - no answer within the count
     - none at 17
     - sg13g2_dlhq_1, 17
     - none
     - 17
     - 8, 16
     - 1423.0
     - 46ca88c
   * - case_icg16, kit width
     - no answer within the count
     - none at 15
     - sg13g2_lgcp_1, 15
     - none
     - 15
     - 0, 0
     - 68.5
     - 46ca88c
   * - case_latchr18, kit width
     - no answer within the count
     - none at 15
     - sg13g2_dlhrq_1, 15
     - none
     - 15
     - 0, 0
     - 92.2
     - 46ca88c
   * - case_latch14, up to 24
     - no answer within the count
     - none up to 24
     - sg13g2_dlhq_1, 17
     - none
     - 10 to 24
     - 75, 150
     - 4341.7
     - 3bfa565
   * - case_icg16, up to 24
     - no answer within the count
     - none up to 24
     - sg13g2_lgcp_1, 15
     - none
     - 11 to 24
     - 5, 10
     - 1681.2
     - 46ca88c
   * - case_latchr18, up to 24
     - no answer within the count
     - none up to 24
     - sg13g2_dlhrq_1, 15
     - none
     - 13 to 24
     - 8, 16
     - 2595.0
     - 46ca88c

No case routes with Metal2 walls, so no latch-sized case reaches its kit cell's width, and every one stays a miss. The cells and small cases keep their widths. Flat pad landings shorten their wire (case_nand2 from 8.35 to 6.905 um, case_split_stacks from 7.575 to 7.275 um, vi_tie from 5.72 to 5.095 um) and about double their time: on one core (``taskset``) vi_inv_1 took 5.1 s with commit 3bfa565 and 12.0 s with commit 46ca88c, and case_nand2 7.6 s and 13.4 s. vi_inv_1 still leaves its one contact out. case_wall_inverter takes its wall on the cell's last track (x 1.68 um of 4 sites), from a Via1 at 1.10 um to one at 1.755 um (row 1.78 shifted down), and it is clean in the kit's DRC, LVS and LEF checks and in the abutment check, where it meets itself mirrored, so that two walls stand on neighbouring tracks 0.48 um apart across the cell edge (signoff run of the cases on commit 46ca88c outside CI, and the CI run of commit 18dccf1, whose abutment check found no violation on 78 junctions in 13 rows).

The Metal1 and poly stage of the four latch-sized cases ends at its first check: the placement model gives no answer within its count of 2e7 at the kit cell's width, so Metal1 and poly are undecided there, not failed, and the cases move to the Metal2 stage (section 3.4). With walls released, case_mux12 has placements at 10 sites and case_latch14 at every width from 12 sites, but none routes. case_icg16 and case_latchr18 are worse placed: the drawing's first check runs out of its count at most widths (case_icg16 drew placements only at 17 and 20 sites, case_latchr18 only at 22), because their models are large and the released walls leave the pad and density rules alone to prune them. At their kit widths of 15 sites both end at that first check, so CI draws no placement of them.

The unsatisfiable cores of the failed attempts name few nets, and most often the gate nets of the clock and select phases with a wall net: S and SN in case_mux12, G and GN or G and Q in case_latch8, G, X and XB in case_latch14, CN, X, CLK and EL in case_icg16, and X, XB, GN and n2 in case_latchr18. Scratch programs outside the project (not committed) took the drawn placements of case_latch8 at 8 and 10 sites, case_mux12 at 10 sites and case_mux2_tg at 8 sites and relaxed one thing at a time, on commit 3bfa565 and on the changes after it:

* Without any access point (no pin needs one), every placement still failed with the same nets in its core. Pin access is not what blocks these cases.
* With one dogleg a net (``doglegs`` 1), the cores of case_mux12 grew from 2 to 3 or 4 nets, and case_latch8 at 8 and 10 sites still failed on G with GN or Q.
* With a Via1 landing of wire height (0.16 um, not legal), case_latch8 at 8 sites still failed on G and Q, so for this case the landing is not the blocker that the fourth probe found for case_mux12 ("Routing Probes of the 7-Track Template", section 4).
* In every drawn placement of case_latch8 and case_mux12, the two clock or select phases cross between two split columns: at one column the NMOS half holds one phase and the PMOS half the other, and at the next column the other way round. With one trunk a net and stubs in their pad's column, that is a cycle of vertical constraints, which a router of this kind cannot route without a dogleg between the columns. Before commit 46ca88c the router also dropped the pads that such split columns need: a pad at 1.10 um over a 0.40 um NMOS, or at 1.78 um under a 0.50 um PMOS, ended 0.02 to 0.10 um from its own stripe and was dropped as a notch, so both halves had only 1.25 and 1.44 um, 0.04 um apart in poly, and no split column of these widths could route at all. The split-column rule of the placement model (section 2.2) had allowed them with pads at 1.25 and 1.78 um. Commit 46ca88c draws such a pad on to its stripe, and the cores then grew to 3 or 4 nets. With that commit and one dogleg a net together, the first placements of case_latch8 and case_mux12 at 10 sites and of case_mux2_tg at 8 sites still failed, on 4 nets each. A placement rule that forbids two split columns whose phases cross (tried in a scratch build, not committed) gave case_latch8 a through column for each of G and GN at 8 sites, the usual arrangement of a latch, but its first three placements at 8 and at 10 sites still failed on two or three nets (G and X, or G and GN), and at 10 sites the cores of case_mux12 grew to 4 to 6 nets without a route.
* In the first placement of case_mux2_tg at 8 sites, every two and every three of its five nets route alone (the others' parts left free), and A0, A1, SN and Y together do not. With A0, A1 and Y held on Metal2 walls on tracks 1.20, 1.68 and 2.16 um, the three fail together, and A0 and Y alone fail once A0's lower trunk is held on row 0.42: A0's track lies 0.37 um from Y's contact column, and a wall's Metal1 on rows 0.42 to 0.76 there comes 0.16 um from Y's contact landing, under M1.b. The tracks lie at fixed places, 0.48 um apart, so in a placement packed to its least span a wall's Via1 often lands next to another net's contact.

The Metal2 walls as built therefore do not lift the latch-sized cases to their kit widths. What blocks them is the number of Metal1 rows where the phases cross between split columns, and the fixed track positions against packed contact columns, more than the Via1 landing. The placements are drawn by least total net span, which packs the columns; none of the relaxations above spread them, and a spreading constraint tried on case_mux2_tg (gate columns at least 0.96 um apart) did not route it either. The cases stay misses with their widths (misses:routing_case_*), and misses:routing_metal2_walls records the finding for the plan.

6 Generate Stage of the Release
-------------------------------

Table 6 projects the generate stage of the release's 12 cells ("ViaLatch Architecture", section 4.1) from the runs of Table 7, against the 7 minutes of the architecture's Table 5 on 2 cores. A latch-sized cell is taken at the cost of the routing case of its size, run at its kit cell's width alone with the template's 8 placements a width, which is the least it costs under the plan's rule that Metal2 walls come only after Metal1 and poly fail at that width. The times are those of Table 7, on a loaded machine.

.. list-table:: Table 6. Projected generate time of the release's cells
   :header-rows: 1
   :widths: 28 30 42

   * - Cells
     - Measured case
     - Projected time on one core
   * - vi_tap, vi_fill_1, vi_fill_2
     - the cells themselves
     - under 0.1 s
   * - vi_tie, vi_inv_1
     - the cells themselves
     - 21 s
   * - vi_inv_4, vi_buf_2
     - case_nand2 routed
     - about 40 s
   * - vi_ckmux2_1
     - case_mux12 at 10 sites
     - 950 s, no layout
   * - vi_dlhq_1, vi_dllq_1
     - case_latch14 at 17 sites
     - 1423 s each, no layout
   * - vi_icg_1, vi_dlhrq_1
     - case_icg16 and case_latchr18 at 15 sites
     - 69 s and 92 s, no layout (the drawing's first check runs out of its count)
   * - total
     -
     - about 4,000 s, 34 minutes on 2 cores, without one latch-sized cell written

The projection does not fit, and no latch-sized cell would be written. The time of a latch-sized case is now set by its routing attempts (about 30 to 60 s each at these sizes) and no longer by a proof that no placement exists, but none of the attempts routes (section 5a). The budget of the generate stage cannot be set until a latch-sized cell routes; "ViaLatch CI Budget" gives the stage as CI runs it.
