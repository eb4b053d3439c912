ViaLatch Layout Generator
=========================

1 Design
--------

``vialatch-gen`` turns a cell's schematic (``cells/NAME.spice``) into its GDS, its LEF abstract and a solve report, using the template of "ViaLatch Cell Template" and the kit's rule values, which it reads by name. Placement is solved in z3 through its C++ interface under sharing, pitches and alignment alone. Routing builds a grid graph from one placement, searches whole candidate routes of each net on it, computes the conflicts between candidates of different nets from the kit's rules, and lets z3 choose one candidate for each net. Nets in an unsatisfiable choice get new candidates in negotiation rounds. The routed width is minimised first, by routing the cell's target width and then the narrower widths, and the wire length second, over the candidates of the chosen placement. Every z3 check runs under a resource count (``rlimit``) and a fixed seed from the template, and every count that runs out leaves its width undecided instead of failing the run.

``vialatch-enum`` is a second program that shares no source with the generator. For every cell of 8 transistors or fewer it enumerates every order and orientation of the devices in both rows and compares its least width with the placement optimum in the solve report, and, where the report holds a routed width, checks that width against its least width and against the LEF's size.

2 Placement Model
-----------------

2.1 Rows and pitches
~~~~~~~~~~~~~~~~~~~~

A device wider than its band is folded into equal fingers on the 5 nm grid, at most four. Each finger gets a position in its row, an orientation (source on the left or right) and a gate centre x on the 5 nm grid. The pitch between neighbours in a row is set by the terminals they face, as given in "ViaLatch Cell Template", section 4. An NMOS and a PMOS gate either share a column (one stripe for one net, or a split column for two nets where the template's gap holds two cut stripe ends) or stay Gat.a plus Gat.b apart. The width is the exact extent of the diffusion with its keep-out, rounded up to whole sites. The model holds no routing rule, so its optimum is the least width under these rules alone, and the router decides whether pads, crossings and pin access fit ("ViaLatch Architecture", section 3.2).

Interchangeable fingers (one gate, one pair of diffusion nets, one width) keep their list order, and two fingers without such a twin keep one order, because the mirror image of a placement is the same placement. Each row's span has a floor from its diffusion graph: the fingers form at least as many diffusion chains as the graph's odd vertices demand, every gap between chains is a break, and only a net that needs no contact closes a gap at the plain pitch.

2.2 Terminals and breaks
~~~~~~~~~~~~~~~~~~~~~~~~

A terminal at a row end or a break is a contact 0.255 um from its gate (Gat.a/2 + Cnt.f + Cnt.a/2). A terminal shared by two neighbours is one contact whose position the model chooses between its two gates. A shared terminal of a plain net (two diffusion terminals in one row, no gate, no port) has no contact. Two neighbours whose facing terminals are one contacted net may also be separated by a break at the break pitch (finding G5), which gives each side a contact of its own. A break never narrows a row, so the optimum is unchanged, and a plain net is never broken, because its two ends would then need contacts and a route.

2.3 Width and drawn placements
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The least width is searched upward from the row span floor, and the first width at which z3 finds a placement is the placement optimum. The check at one site less is unsatisfiable, which is the proof written in the report. ``--placement-only`` stops there and writes the report alone.

At each width that the router tries, placements are drawn by plain satisfiable checks, each blocked before the next by its orders, orientations, breaks, shared columns and the order of its NMOS and PMOS gates. Placements with fewer split columns come first: the drawing holds the number of split columns at 0, then 1, and so on, each in a scope of its own, and the blocking clauses outlive their scope. Within a scope the first placement sets a scale, and a bound on the total net span starts at half its span and rises in steps of an eighth of it (``span_steps`` 4), so that short placements come first without any order being proved. A drawn placement keeps its spare room where z3 leaves it, and the router tries it at 2 offsets in its cell (``offsets_per_placement``), at the left edge and at the right end of the room. The number of placements drawn at one width is ``placements_per_width`` (8).

The order of split columns costs the transmission-gate multiplexer its reference width. At 6 sites, case_mux2_tg has 108 placements with no split column, 88 with one and 28 with two (a scratch program that drew every placement of commit d0a9ead, outside CI). In 88 of the 108 without a split column, the pass gates' through columns put A0 and A1 in opposite orders in the two rows, and two diffusion-only nets cannot cross in Metal1. The reference layout uses two split columns, which the drawing reaches only after 196 placements, so 6 sites stays undecided with the template's 8 (misses:routing_case_mux2_tg).

3 Routing Model
---------------

3.1 Grid
~~~~~~~~

The geometry of a placement fixes the Activ, the gate stripes and the terminals. The grid is built from it with three layers of points (poly, Metal1 and Metal2) on the lines of Table 1, each derived from the kit's rules by name.

.. list-table:: Table 1. Lines of the grid
   :header-rows: 1
   :widths: 26 74

   * - Lines
     - Positions
   * - vertical, every layer
     - each contact column and each contact column plus and minus 0.34 um (M1.a + M1.b, Metal1 passing a column's wire) and 0.39 um (Cnt.a/2 + M1.c1 + M1.b + M1.a/2, Metal1 passing its flat landing); each gate column, the template's pad offsets from it, and the column plus and minus 0.395 um (pad/2 + Gat.b + Gat.a/2, a pad clear of the stripe); the Metal2 tracks
   * - horizontal, poly
     - the template's pad heights; for each Activ edge facing the gap, a wire Gat.d clear of it (0.135 um), a pad Gat.d and Cnt.e clear of it (0.22 um), and each of these one poly pitch (Gat.a + Gat.b) further into the gap
   * - horizontal, Metal1
     - the seven routing rows, and every pad height of the poly lines
   * - horizontal, Metal2
     - the template's wall Via1 rows, on the tracks alone

A point is kept where the least square of its layer clashes with no fixed shape. A point near a fixed shape of one net (a stripe, a rail) is kept for that net alone, and a poly point on a stripe belongs to its net. No poly point lies within Gat.d of Activ. Sinks stand for what a net must join: a diffusion terminal, a gate stripe (half column or through column), a rail, or an access point of a pin. Table 2 lists the edges.

.. list-table:: Table 2. Edges of the grid
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Shape
   * - wire
     - a run of poly, Metal1 or Metal2 between two neighbouring points of one line, at the layer's least width; Metal2 runs along the tracks alone
   * - contact
     - a diffusion terminal's sink to the Metal1 point of each row that its device reaches with Cnt.c, with the contact and a flat landing (M1.c1 at its ends)
   * - pad
     - a poly point to the Metal1 point above it: the 0.30 um pad, its contact and a landing upright or flat, two edges for the two landings
   * - stripe
     - a gate sink to every poly point on its stripe, drawing nothing
   * - strap
     - a rail to each Metal1 point of the outermost row, drawing Metal1 to the rail
   * - Via1
     - a Metal1 point to the Metal2 point on a track, with the Via1, a Metal1 landing upright or flat (two edges) and the Metal2 landing; closed until Metal2 walls are allowed (section 3.8)
   * - access
     - a Metal1 point on a track and a row to an access sink: the upright Via1 landing, drawn, and the Via1 with a Metal2 pad of 0.20 by 0.29 um, held in the model and never drawn (findings W1 and C5)

An edge serves a net where its points are free or that net's, both lie within the net's reach, and its shapes clash with no fixed shape of another net. The reach is the span of the net's terminals widened by ``reach_margin`` (0.8 um), above the 0.725 um past its gate that the multiplexer's SN needs (finding P5). Poly edges serve only nets with a gate, so supplies reach their rails by straps, and Via1 and Metal2 edges serve no net in this part of step 3.

3.2 Candidate search
~~~~~~~~~~~~~~~~~~~~

A candidate route of a net is a tree over its sinks. It is grown from one sink by adding the nearest other sink over a shortest path (a Steiner tree heuristic), and a pin's tree then reaches two access points, two rows on one track counting as two. A path never passes through a diffusion sink, so no net runs through diffusion. The search cost of an edge is its wire length, with poly weighed ``poly_weight`` (3) times Metal1 so that long poly runs do not wall off the gap (finding Q4), plus Cnt.a for a contact, the pad's 0.30 um for a pad and four V1.a for a Via1. Each net first gets ``candidates_per_net`` (16) distinct trees: the least-cost one, then variants with a repeatable noise on the costs and a surcharge on the edges that earlier trees of the net took, and every other variant holds one pad of a gate net or one contact site of a terminal with more than one, chosen in turn, for variety. A sink that no path reaches is out of reach on the grid whatever the costs, so such a net refutes the placement (finding C1).

3.3 Drawing a candidate
~~~~~~~~~~~~~~~~~~~~~~~

A tree is drawn as shapes: wires merged into runs along each line, contacts, pads with their landings, straps and access landings. The shapes are then made clean on their own, before any conflict is computed (findings G3 and P4):

* Two shapes of the net on one layer that lie closer than its spacing without touching form a notch, unless the union of the net's shapes covers the gap between them, or, corner to corner, a shape of the net covers either near corner. A side-by-side notch is filled by one rectangle. A corner notch is filled by an L: a leg of the least width drawn on from one shape until it overlaps the other's extent by the least width, then a rectangle over the gap left beside it. Each filler must be clear of the fixed shapes, and the notches of a notch's own stripe or rail count too. After ``fill_passes`` (3) passes a candidate with notches left is dropped.
* Every shape must keep the cell's keep-outs and clear the fixed shapes of other nets, and two shapes of the net on layers that cannot join (contact and poly, two contacts, two Via1) must keep their spacing.
* Every island of Metal1, poly and Metal2 not joined to its net's rail or stripe meets the least area (M1.d, Gat.e, Mn.d). A Via1 landing joined to nothing else is therefore 0.29 by 0.32 um at least (finding M4).
* Metal1 that holds a square wider than M1.e_w (0.30 um) is marked wide where the wide part runs past M1.e_cr (1.0 um), and keeps M1.e (0.22 um) from other nets' Metal1. The squares are anchored at the shapes' edges, which finds the outermost one in each direction.

3.4 Conflicts
~~~~~~~~~~~~~

Two candidates of different nets conflict where any two of their shapes touch (a short) or lie closer than the rule of their layers (a spacing conflict). The two cases are found by two separate tests and counted apart in the solve report, so that a dropped spacing rule leaves a gap that DRC measures and never a short (finding L1). The rules are M1.b (M1.e beside wide Metal1), Gat.b, Cnt.b, V1.b and Mn.b on one layer, and Cnt.f between poly and a contact on Activ. The modelled Via1 and Metal2 of access points conflict with those of other nets, so that the block's router can use both pins' points.

3.5 Selection and wire length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

z3 holds one Boolean for each candidate, at most one for each net and one clause for each conflicting pair, in its finite-domain solver (``QF_FD``). Each net's requirement of one candidate holds under an assumed literal, so an unsatisfiable check names the nets of its core, minimised by z3. Where the check is satisfiable, the wire length (the sum of the chosen candidates' wire lengths, in 5 nm steps) is minimised by z3's optimiser, with one weighted soft constraint for each candidate, and then proved by an unsatisfiable check one step below the optimiser's answer (findings P3 and Q5). Before the search, a candidate that another candidate of its net dominates, one no longer and in conflict with no candidate that it is not, is set aside: swapping it for the other keeps a selection legal and no longer, so the least length over the rest is the least over all. Both steps share one count, ``rlimit_length`` (2e7). Where it runs out, the cell keeps the best length found, the report says that the length is not proved least, and the case is listed in ``signoff/pending``. The proof holds over the candidates of the chosen placement and offset, not over every drawing.

A binary search over pseudo-Boolean bounds, the first form of this search, took 45 to 170 s on three placements of case_inverter_pair at 7 sites with a count of 5e7 for each check, and the optimiser reached the same least length on the first of them in 0.6 s (scratch runs on the working tree before commit d0a9ead, outside CI). The check one step below is still the costly part, with counts of 7e6 to 3e7 on those placements.

3.6 Negotiation
~~~~~~~~~~~~~~~

Where the selection is unsatisfiable, a round begins (finding Q1). The relaxed selection (z3 raising the number of nets routed together) sets each net's current route, and a net left out takes its candidate with the fewest conflicts against the others. Every net is then searched again, the core's nets first, against the current routes of the others with three added costs, and takes its least-cost tree as its current route, which the nets after it see:

* a present cost on each edge whose shapes would clash with another net's current route, 1,000 nm times a factor that starts at 0.2 and grows by 1.5 each round, so that early rounds let a net try a route over another's and make that one move;
* a history cost of 300 nm for each earlier round in which a clashing current route used the edge;
* a keep-clear cost of 1,200 nm on each edge that closes a contact site of another net's terminal, shared among that terminal's sites.

The nets of the core also search off the edges that every candidate of another net closes, so that the selection can pair the result with those nets' other candidates. Each search adds up to ``candidates_per_round`` (6) distinct candidates, and the new conflicts are added to the model. After ``rounds`` (12) rounds the placement is undecided.

3.7 Widths
~~~~~~~~~~

The router first tries the cell's target width: the width given by ``--target-sites`` (a reference layout's width, for example), else the width of the kit cell named by ``--kit-cell``, else the template's largest width (``--max-sites`` lowers it). It then tries the narrower widths from the placement optimum up, and the first that routes is the routed width. Where the target does not route, the wider widths follow. At each width the drawn placements are routed at their offsets until one routes. A width is refuted where the drawing has no placement left and every placement drawn was refuted. It is undecided where the drawing's count ran out with placements left, or a placement ran out of rounds or of a z3 count. The solve report gives, for every width, its status, the placements drawn with their spans and split columns and the nets of the routing cores, and, for every placement and offset routed, the grid's points and edges, the candidates of each net, the trees dropped, the short and spacing clauses, the rounds, the z3 checks, the largest count and the seconds. It names each undecided width below the routed width, and a cell or case with one stays a miss in ``signoff/pending``. A cell that routes at no width writes its report alone.

3.8 Metal2
~~~~~~~~~~

Metal2 points on the tracks and their Via1 edges are part of the grid, but they serve no net until Metal2 walls are allowed, which the next part of build step 3 brings with the wall objective. Until then no cell draws Via1 or Metal2, and case_wall_inverter, which takes a wall by the designer's choice, has no layout.

4 Placement Cases
-----------------

Table 3 gives the placement optimum of the cases under the pitch rules alone, from ``vialatch-gen --placement-only`` with the generator of commit d0a9ead on 2026-12-21, outside CI. The enumerator agreed with every optimum of 8 transistors or fewer in ``make prove`` of the same build.

.. list-table:: Table 3. Placement optimum of each case
   :header-rows: 1
   :widths: 30 14 20 36

   * - Cell or case
     - Transistors
     - Optimum (sites)
     - Note
   * - vi_tie, vi_inv_1
     - 3, 2
     - 4, 3
     - as before
   * - case_nand2, case_nor2, case_inv_folded
     - 4
     - 4
     -
   * - case_two_pairs
     - 4
     - 7
     -
   * - case_split_stacks
     - 4
     - 3
     - 4 under the pad rule of the previous plan
   * - case_aoi21, case_one_column_pin
     - 6
     - 5
     -
   * - case_mux2_tg
     - 6
     - 6
     - no placement under the previous plan's wall rule
   * - case_aoi22
     - 8
     - 6
     -
   * - case_inverter_pair
     - 8
     - 7
     -
   * - case_latch8
     - 8
     - 5
     - 8 under the previous plan's rules
   * - case_mux12, case_latch14, case_latchr18
     - 12, 14, 18
     - 8, 10, 13
     - no answer within the count under the previous plan
   * - case_icg16
     - 16
     - 11
     - the check at 11 sites runs out of its count of 2e7 in most runs (misses:placement_count)

5 Routed Cells and Cases
------------------------

The figures of Tables 4 and 5 come from one run of each cell and case with the generator of commit 4157ead on 2026-12-21, outside CI, each held to one core with ``taskset`` while other runs used the machine's other cores. Times on this machine vary between runs: the generator of commit d0a9ead took 169 s for all of case_split_stacks in one run and 220 s for its widths of 3 and 4 sites alone in a later run on one core. The cells and cases were run as ``make cells`` and ``make cases`` run them: vi_tie and vi_inv_1 at their kit cells' widths, case_nand2 and case_one_column_pin likewise, case_inverter_pair with the width of two sg13g2_buf_1 (8 sites) as its target, case_mux2_tg with its reference width (6 sites) as its target, and case_split_stacks, which has no kit cell, with 10 sites, its largest width in the run, as its target. The tap and fills are drawn from the template and take under 0.05 s each.

Table 4 gives the widths. The undecided widths are those where the drawing's count ran out with placements left or where a placement ran out of its rounds; no width was refuted.

.. list-table:: Table 4. Routed width and time
   :header-rows: 1
   :widths: 20 9 11 11 13 13 11 9 9

   * - Cell or case
     - Transistors
     - Placement optimum (sites)
     - Routed (sites)
     - Reference or kit width (sites)
     - Undecided widths (sites)
     - Placements, attempts
     - Wire (um)
     - Time (s)
   * - vi_tie
     - 3
     - 4
     - 4
     - sg13g2_tiehi, 4
     - none
     - 1, 1
     - 3.370
     - 0.23
   * - vi_inv_1
     - 2
     - 3
     - 3
     - sg13g2_inv_1, 3
     - none
     - 1, 1
     - 2.895
     - 0.17
   * - case_nand2
     - 4
     - 4
     - 4
     - sg13g2_nand2_1, 4
     - none
     - 1, 1
     - 5.565
     - 0.74
   * - case_one_column_pin
     - 6
     - 5
     - 5
     - sg13g2_or2_1, 5
     - none
     - 1, 1
     - 9.105
     - 0.73
   * - case_split_stacks
     - 4
     - 3
     - 5
     - none
     - 3, 4
     - 12, 23
     - 8.135
     - 223.51
   * - case_inverter_pair
     - 8
     - 7
     - 7
     - two sg13g2_buf_1, 8
     - 8 (above the routed width)
     - 9, 13
     - 13.730
     - 114.39
   * - case_mux2_tg
     - 6
     - 6
     - 8
     - reference layout, 6
     - 6, 7
     - 19, 38
     - 20.040
     - 403.40

Table 5 gives the routing model of the attempt that was kept: the grid's points and edges, the candidates of all nets with the trees dropped as not clean on their own, the short and spacing clauses, the negotiation rounds before the selection routed, and, for the whole run, the z3 checks, the largest count of any one check and the proof of the wire length.

.. list-table:: Table 5. Routing model of the kept attempt
   :header-rows: 1
   :widths: 18 12 11 12 14 7 9 9 8

   * - Cell or case
     - Points, edges
     - Candidates (dropped)
     - Clauses (short, spacing)
     - Wire length proof
     - Rounds
     - z3 checks
     - Largest count
     - Seconds
   * - vi_tie
     - 670, 1743
     - 68 (30)
     - 193, 146
     - unsat one step below
     - 0
     - 5
     - 9239
     - 0.23
   * - vi_inv_1
     - 363, 960
     - 59 (24)
     - 159, 110
     - unsat one step below
     - 0
     - 5
     - 5095
     - 0.17
   * - case_nand2
     - 764, 1979
     - 152 (55)
     - 1909, 1169
     - unsat one step below
     - 2
     - 9
     - 102281
     - 0.74
   * - case_one_column_pin
     - 1208, 3151
     - 145 (37)
     - 1432, 941
     - unsat one step below
     - 1
     - 15
     - 81160
     - 0.73
   * - case_split_stacks
     - 983, 2612
     - 189 (38)
     - 4347, 2725
     - unsat one step below
     - 2
     - 931
     - 4684857
     - 223.51
   * - case_inverter_pair
     - 1475, 3911
     - 191 (37)
     - 2074, 1842
     - unsat one step below
     - 1
     - 330
     - 3470578
     - 114.39
   * - case_mux2_tg
     - 2430, 6343
     - 453 (216)
     - 36513, 10398
     - unsat one step below
     - 8
     - 1260
     - 3442149
     - 403.40

Every cell keeps its width, and vi_tie and vi_inv_1 take under 0.3 s on one core, where the route-parts router of commit 46ca88c took 12.0 s for vi_inv_1 on one core. The wire is shorter in the library cells and two of the cases: vi_inv_1 from 4.665 to 2.895 um, vi_tie from 5.095 to 3.370 um, case_nand2 from 6.905 to 5.565 um and case_one_column_pin from 9.695 to 9.105 um; case_split_stacks takes 8.135 um against 7.275 um at the same 5 sites. case_inverter_pair routes at 7 sites, its placement optimum, where the previous router needed 9. Its target of 8 sites is undecided, because none of its 8 drawn placements routed there. A placement drawn above the optimum keeps its spare room where z3 leaves it, and in the first one drawn at 8 sites the NMOS and PMOS gates of D stand on separate columns 0.51 um apart. case_split_stacks routes at 5 sites, as before, and its placement optimum of 3 sites and 4 sites are undecided. case_mux2_tg routes at 8 sites, where the previous plan's wall rule gave it no placement at any width; its reference width of 6 sites is undecided for the reason given in section 2.3, and 7 sites is undecided too. With the code of commit d0a9ead, which differs from commit 4157ead in the cost noise of its variants and the numbering of the grid's edges, case_mux2_tg routed at 7 sites in CI, so the routed width of this case turns on that noise.

The five cases were clean in the kit's DRC and LVS and in signoff's LEF and abutment checks in the CI run of commit d0a9ead, whose abutment check found no violation on 78 junctions in 13 rows; the CI run of the last commit of this part gives the same verdicts ("ViaLatch CI Budget"). The reference layout's own placement of case_mux2_tg, which the ctest case Negotiation.DISABLED_MultiplexerRoutesOnItsReferencePlacement sets finger by finger, routed at 6 sites in 10 rounds with the code of commits d0a9ead and 19e47ca, and the layout that the code of commit d0a9ead wrote for it was clean in DRC, LVS, LEF and abutment in a signoff run outside CI. Commit 4157ead gives each Via1 two edges, which renumbers the grid's edges, and seeds the cost noise from the template; with it the same placement routes under none of the seeds 1 to 16 in 12 rounds, and the last core holds S and SN every time, with A0 or Y in 9 of the 16. The earlier route was therefore found by the noise of the cost variants, not by the negotiation, and the test is disabled and listed (misses:routing_mux_reference_placement). A core of two or three nets that negotiation does not resolve is what the exact repair of the next part of build step 3 is for (finding Q2).

The arrangement [GN, G, VSS, D, DN] of finding R2, which Negotiation.InputInverterPairOfFindingR2 sets the same way, routes at 8 sites, but only the router's own conflict model has judged it.

The time of a case is set by its failed attempts, which run their 12 rounds: 7 to 16 s each in this run for case_split_stacks, case_inverter_pair and case_mux2_tg. The wire-length search of the attempt that routes takes under a second for the small cases and proves the least length over the candidates in every case of the table. Before candidates dominated by another of their net were set aside (section 3.5), the check one step below took 12 to 28 s on three placements of case_inverter_pair at 7 sites, and case_inverter_pair and case_mux2_tg ran out of the count of 2e7 in the CI run of commit d0a9ead.

6 Earlier Routers
-----------------

The first router of the project held an integer net variable on every point of a grid and proved connectivity by levels, and gave no result for case_latch8 in 25 minutes. The second selected one option for each route part of each net (trunks, stubs, pads, poly bars and Metal2 walls on tracks), under placement rules for pads, walls and density. It routed cells of up to 6 transistors, case_inverter_pair at 9 sites and no latch-sized case at any width up to 24 sites, and its wall rule found no placement of case_mux2_tg at any width ("Design Review of the ViaLatch Architecture", section 5). Both were replaced.
