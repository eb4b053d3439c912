ViaLatch Layout Generator
=========================

1 Design
--------

``vialatch-gen`` turns a cell's schematic (``cells/NAME.spice``) into its GDS, its LEF abstract and a solve report, using the template of "ViaLatch Cell Template" and the kit's rule values, which it reads by name. Placement and routing are solved in z3 through its C++ interface. Width in sites is minimised first and wire length second, and each optimum is proved by an unsatisfiable check one step below it. Every z3 check runs under a resource count (``rlimit``) and a fixed seed from the template, and a check that gives no answer within its count ends the run with the cell, the stage and the count in the message.

``vialatch-enum`` is a second program that shares no source with the generator. For every cell of 8 transistors or fewer it enumerates every order and orientation of the devices in both rows and compares the least width with the placement optimum in the solve report.

2 Placement Model
-----------------

A device wider than its band is folded into equal fingers on the 5 nm grid, at most four. Each finger gets a position in its row, an orientation (source on the left or right) and a gate centre x in nanometres. The pitch between neighbours in a row is set by the terminals they face, as given in "ViaLatch Cell Template", section 4. An NMOS and a PMOS gate either share a column (one stripe for one net, or a split column for two nets) or stay Gat.a plus Gat.b apart. The width is the exact extent of the diffusion with its keep-out, rounded up to whole sites.

The model carries two kinds of constraint that no placement can violate but that shorten z3's search. Interchangeable fingers (one gate, one pair of diffusion nets, one width) keep their list order, and two fingers without such a twin keep one order, because the mirror image of a placement is the same placement. Each row's span also has a floor from its diffusion graph, whose nets are vertices and whose fingers are edges. The fingers of a row form at least as many diffusion chains as the graph's odd vertices demand (two ends per chain, one chain for a component with none), every gap between chains is a break, and only a net that needs no contact can close a gap at the plain pitch.

The least width is searched upward from that floor, and the first width at which z3 finds a placement is the placement optimum. The check at one site less is unsatisfiable, which is the proof written in the report. For routing, z3's optimiser first finds the most NMOS and PMOS gates of one net that can share columns at the optimum, and the generator then enumerates up to 8 placements from that level down, first those without a split column. Each placement is packed to the left and tried at up to 8 offsets spread over the room left in the cell. ``--placement-only`` stops after the proof and writes the report alone.

3 Routing Model
---------------

Routing uses a grid of columns (contact columns, gate columns and the Metal2 tracks of the cell) and the template's routing rows. Metal1 runs in both directions between grid points, poly runs as stripes at the gates and sideways only in the gap between the bands (pad row and, for split columns, two thin jogs), and contacts join diffusion and pads to Metal1. Each pin gets at least two access points on Metal2 tracks. Every candidate shape is a rectangle, and the model holds two separate rules for each pair of shapes on one layer. Shapes that join must carry one net, which rules out a short. Shapes closer than the layer's spacing may both be drawn only if one drawn shape of their net fills the gap between them, which rules out a spacing or notch error. Connectivity is a tree of decreasing levels from one root of each net. Metal1 pieces under the kit's least area are found after each solve and ruled out, for at most 8 rounds.

The routing objectives are the number of contacts left out of their legal rows, then the wire length. The router first asks for every legal contact, which settles the first objective at zero wherever that routes, and only otherwise searches it. The wire length counts every Metal1 segment, rail strap, poly bar and jog at its centre-line length and each gate pad at its width. z3's optimiser finds each optimum, and a plain check one step below proves it. The proof covers the placement and offset that routed first, not every placement of the same width.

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

5 Routing Cases and Limits of the Current Model
-----------------------------------------------

The routing cases of Table 2 (``tests/cases/routing``) have the shape of the release's clocking cells: a latch core, a transmission-gate multiplexer with buffered inputs and a driven output, a latch with a buffered input and Q outside the storage loop, a latch-plus-AND clock gate, and a latch with an active-low reset. They are cases, not library cells. Their placements were solved by ``vialatch-gen --placement-only`` on commit eda64e1 with the template's placement count raised from 2e7 to 2e9 for this measurement only, because the two largest cases exhaust 2e7. The kit's widths are those of the nearest sg13g2_stdcell cells.

.. list-table:: Table 2. Placement of the routing cases
   :header-rows: 1
   :widths: 20 12 14 16 14 12 12

   * - Case
     - Transistors
     - Optimum (sites)
     - Nearest kit cell (sites)
     - Largest count
     - Time (s)
     - Routed
   * - case_latch8
     - 8
     - 5
     -
     - 57672
     - 0.11
     - none in 25 min
   * - case_mux12
     - 12
     - 8
     - sg13g2_mux2_1 (10)
     - 1313324
     - 0.73
     - none in 25 min
   * - case_latch14
     - 14
     - 10
     - sg13g2_dlhq_1 (17)
     - 941663
     - 0.81
     - not run
   * - case_icg16
     - 16
     - 11
     - sg13g2_lgcp_1 (15)
     - 8058998
     - 7.06
     - not run
   * - case_latchr18
     - 18
     - 13
     - sg13g2_dlhrq_1 (15)
     - 61179000
     - 56.85
     - not run

The placement optimum of every case is below the kit cell's width. Routing is the open part. Full generations of case_latch8 and case_mux12 with the generator of commit eda64e1, one core each and the routing count raised to 4e9, gave no result within 25 minutes and were stopped there, so the larger cases were not started. Both stay on the pending list as misses. A second run of case_latch8, with a build of the same sources that printed each z3 check as it ended, showed where the time goes. Every placement and offset at 5 and 6 sites was found unroutable, all of them within 6 s. At 7 sites each check took about a minute (resource counts of 8.5e7 and 1.2e8 for the first two), so the 8 placements at 8 offsets of one width cost over an hour before any route is found. The time is spent proving that narrower widths do not route, one placement and offset at a time. The present model proves the wire length over every Metal1, poly and contact choice of the grid. That proof grows fastest with the grid, and together with the optimiser's search it holds nearly all of the resource count of vi_tie. A version with one-hot Boolean nets, pseudo-Boolean objectives and connectivity added lazily as cuts was built and measured on vi_inv_1, where it took 19 s against 6 s, so it was not kept.

Split columns are placed and proved, but no cell of the library needs one yet, so their routing has not been through the kit's DRC and LVS. A full generation of case_split_stacks was stopped after 500 s without a result, because the router spent that time on placements and offsets that do not route at the narrower widths.
