ViaLatch Cell Template
======================

1 Row and Site
--------------

Cells are 2.94 um high and sit on ``vialatch_site``, 0.48 um wide. The height is 7 pitches of Metal1 (0.42 um) and the site width is one pitch of Metal2 (0.48 um), both as the kit's technology LEF gives them. Every cell width is a whole number of sites. Rows alternate between R0 and MX, so that adjacent rows share a rail and a well. The template does not abut sg13g2_stdcell.

Every number of the template is written once in ``tech/template.json``. Rule values are not written there. The generator reads them by name from the kit's rule file (``drc_rules`` of ``sg13g2_tech_default.json`` under ``$PDK_ROOT``) and the layer numbers from the kit's KLayout layer properties. The rule values quoted below are those of the kit on this machine (IHP SG13G2 0.3.0) and are given only to follow the derivation.

2 Vertical Stack
----------------

The stack is listed in Table 1 from the bottom of the cell up. Each row names the rule that sets the number.

.. list-table:: Table 1. Vertical stack
   :header-rows: 1
   :widths: 28 18 54

   * - Feature
     - Value (um)
     - Derivation
   * - VSS rail, Metal1
     - y -0.14 to 0.14
     - A width of 0.28 stays under the 0.30 at which M1.e (0.22 space next to a wide line) and the kit LEF's spacing table change, so M1.b (0.18) holds beside the rail.
   * - NMOS band
     - y 0.27 to 0.94
     - The bottom is Gat.c (0.18) plus half of Gat.b (0.09), so gate end caps of mirrored rows keep Gat.b. The top is the well edge less NW.d (0.31). The band limit is 0.67.
   * - Gap
     - y 0.94 to 1.56
     - Its height is NW.d below the well edge plus NW.c above it (0.62). The gap holds the routing rows 1.10 and 1.44 and the gate pads of section 3a.
   * - NWell and pSD lower edge
     - y = 1.25
     - NW.d (0.31) above the NMOS band and NW.c (0.31) below the PMOS band. pSD.i and pSD.j (0.30) are met with 0.01 to spare.
   * - PMOS band
     - y 1.56 to 2.63
     - The bottom is the well edge plus NW.c. The top is the cell height less NW.c, because NWell ends at the row edge. The band limit is 1.07.
   * - VDD rail, Metal1
     - y 2.80 to 3.08
     - As the VSS rail.

The two band limits share the 1.74 um left after the end caps and well spacings. They are not added into one budget. A device wider than its band is folded into equal fingers on the 5 nm grid, at most four. NMOS devices are drawn from the bottom of their band and PMOS devices from the top of theirs, so that both meet the rails with the shortest straps.

NWell and pSD span the full cell width, so any two cells abut. Activ keeps half of Act.b (0.105), poly half of Gat.b (0.09) and Metal1 other than the rails half of M1.b (0.09) from the left and right cell edges.

3 Routing Rows
--------------

The generator routes Metal1 on the seven rows of Table 2. The rows lie on a uniform grid of M1.a plus M1.b (0.34), so that Metal1 wires on neighbouring rows keep M1.b. The lowest row is set by the NMOS band. A contact on it keeps Cnt.c (0.07) of Activ below it in a device drawn from the band bottom, which puts its centre at 0.27 plus 0.07 plus half of Cnt.a, or 0.42. Its Metal1 bottom at 0.34 keeps M1.b from the VSS rail edge at 0.14, with 0.02 to spare. The grid then gives the highest row at 2.46, and its Metal1 top at 2.54 keeps M1.b from the VDD rail edge at 2.80. No further row fits at either end.

A device takes a diffusion contact on a row only where its Activ reaches Cnt.c beyond the contact. NMOS devices are drawn from the bottom of their band and PMOS devices from the top of theirs, so the least device width for a contact grows with the distance of the row from the rail. Table 2 gives that width for each row. Over narrower devices a band row is free for routing. The two rows in the gap take no diffusion contact and carry trunks and gate pads.

.. list-table:: Table 2. Routing rows
   :header-rows: 1
   :widths: 16 16 68

   * - y (um)
     - Band
     - Least device width for a contact (um)
   * - 0.42
     - NMOS
     - 0.30 (contact 0.34 to 0.50)
   * - 0.76
     - NMOS
     - 0.64 (contact 0.68 to 0.84)
   * - 1.10
     - gap
     - Gap row, no diffusion contact.
   * - 1.44
     - gap
     - Gap row, no diffusion contact.
   * - 1.78
     - PMOS
     - 1.00 (contact 1.70 to 1.86)
   * - 2.12
     - PMOS
     - 0.66 (contact 2.04 to 2.20)
   * - 2.46
     - PMOS
     - 0.32 (contact 2.38 to 2.54)

A diffusion contact's Metal1 reaches M1.c1 (0.05) past the contact in x and is flush in y, so that rows 0.34 apart keep M1.b.

3a Gate Pads
------------

A gate is contacted on a poly pad of Cnt.a plus twice Cnt.d (0.30 square) with one contact at its centre. The pad's Metal1 landing is upright or flat. Upright, it is M1.a (0.16) wide and flush with the contact at its sides, where M1.c is 0, and Cnt.a plus twice M1.c1 (0.26) tall, with M1.c1 at its two ends only. Flat, it is the same turned by a quarter. The router offers both, because each blocks a different neighbour.

A pad is legal at a height where its contact keeps Cnt.e (0.14) from every Activ and its poly keeps Gat.d (0.07) from every Activ. Both rules put the nearest Activ 0.22 from the pad centre (half of Cnt.a plus Cnt.e, and half the pad plus Gat.d). Table 3 lists the pad heights with the device widths of the pad's own column that allow them. A band limit in the table means that every device of that band allows the height. The router checks pads against the diffusion of other columns.

.. list-table:: Table 3. Gate pad heights
   :header-rows: 1
   :widths: 14 34 26 26

   * - y (um)
     - Position
     - NMOS W up to (um)
     - PMOS W up to (um)
   * - 1.10
     - gap row
     - 0.61
     - 1.07 (band limit)
   * - 1.25
     - between the gap rows
     - 0.67 (band limit)
     - 1.07 (band limit)
   * - 1.44
     - gap row
     - 0.67 (band limit)
     - 0.97
   * - 1.78
     - PMOS row
     - 0.67 (band limit)
     - 0.63

The heights of Table 3 are the template's list. The router's grid adds, for each Activ edge facing the gap, the height where a pad keeps Gat.d and Cnt.e from that edge (0.22 from it) and the height one poly pitch further in, so a pad may also sit at heights off the list, in a diffusion break or beyond the last diffusion ("ViaLatch Layout Generator", section 3.1). A pad may sit off its gate column at the offsets of the template (-0.17, -0.085, 0, 0.085 and 0.17), or anywhere the grid's poly reaches. A contact column lies 0.255 from its gate centre (section 4). An offset of 0.085 is the least that puts the landing M1.a plus M1.b (0.34) away from the contact column on the other side, so that a Metal1 stub in that column can pass the pad. An offset of 0.17 is two such steps and is the largest listed. The pad poly overlaps its stripe at every listed offset. The largest offset that keeps an overlap of one grid step (0.005) is half the pad plus half the gate length less the grid, which is 0.21. The grid's vertical lines also hold the Metal2 tracks (section 5), so a pad can sit on a track.

Pads on the two gap rows are only 0.04 apart in poly (1.25 to 1.29), and a pad at 1.25 overlaps both of them. Pads of different nets must therefore keep Gat.b (0.18) from each other in all directions, whichever heights they take. The router checks Gat.b between every two poly shapes of different nets' candidates, and from a pad to the stripes of other nets. An upright landing on a gap row blocks Metal1 of other nets on the rows beside it, because its end lies 0.34 less 0.08 less 0.13, which is 0.13, from a wire on the next row, under M1.b.

4 Columns and Pitches
---------------------

Gate centres follow the rules below. A gate is L = 0.13 um (Gat.a1 and Gat.a2).

* A shared terminal with a contact puts the next gate 0.51 away: L plus twice Cnt.f (0.11) plus Cnt.a (0.16).
* A shared terminal without a contact, a node of a series stack that nothing else touches, puts the next gate 0.31 away: L plus Gat.b.
* An unshared terminal, at a break or a row end, carries its own contact and reaches 0.34 past its gate edge: Cnt.f plus Cnt.a plus Cnt.c. Two such terminals are Act.b apart, so gates across a break are 1.02 apart.
* A contact column lies 0.255 from its gate centre.
* NMOS and PMOS gates of one net may share a column, with one stripe across the gap. Gates of different nets in the two bands stay 0.31 apart, or share a column as a split gate.

A split gate cuts the column's poly in the gap between the bands. Each of the two stripes ends Gat.c (0.18) past its device, so for devices that fill their bands the NMOS stripe ends at 1.12 and the PMOS stripe starts at 1.38, 0.26 apart, over Gat.b. Each half takes a pad of its own (section 3a), joined to its stripe by a poly neck of gate width in the column. The router keeps each pad and neck Gat.b from the other half's poly. The placement model allows split columns wherever the pitches allow them. Whether both pads fit is decided by the router, so a split column can make the routed width greater than the placement optimum.

Where two devices of different width share a terminal, the wider diffusion starts Gat.d (0.07) from the narrower gate, and contacts in that column use the rows of the narrower device.

5 Pins and Access
-----------------

Metal2 tracks run vertically at x = 0.24 + 0.48 k in the cell, at the centre of each site. An access point is a Via1 (V1.a, 0.19 square) centred on a track and on one of the seven routing rows. The Via1 has an upright Metal1 landing with V1.c (0.01) at its sides and V1.c1 (0.05) at its ends, which makes it 0.21 wide and 0.29 tall. Note that an access point on row 0.42 cannot be used, because its landing ends 0.135 above the VSS rail, under M1.b, and the solver drops it.

Every signal pin has at least two access points, and two rows on one track count as two. Upright landings of one pin on neighbouring rows of one track are joined by a filler, so that no notch is left between them (landings 0.34 apart leave 0.05, under M1.b). Each candidate route of a pin reaches two access points, so their landings are part of its shapes and their spacing to all other Metal1 is checked by the router. Rails are the only Metal1 that touches a cell edge.

5a Metal2 Walls
---------------

A wall net (a signal net with diffusion contacts in both rows) may cross the gap on Metal2 ("ViaLatch Architecture", section 2.3). The candidate router holds Metal2 points on the tracks and their Via1 edges, but no cell takes a wall until the next part of build step 3 brings the wall objective, so the values below are the template's and no routed cell uses them yet. The template key ``metal2_wall`` and the kit's rules fix the wall's shapes, given in Table 3a. Rule values are read by name from the kit's rule file, except the Metal2 end enclosure of Via1, M2.c1, which that file leaves out. The template names it in ``kit.deck_rules``, and the generator reads its value from the message of that rule in the kit's full KLayout deck (``kit.deck``). It takes only the rules named there, and it refuses a named rule that the rule file already holds.

.. list-table:: Table 3a. Shapes of a Metal2 wall
   :header-rows: 1
   :widths: 24 26 50

   * - Shape
     - Size (um)
     - Rule or derivation
   * - Track
     - x = 0.24 + 0.48 k
     - The cell's Metal2 tracks of section 5; a wall stays on one.
   * - Via1
     - 0.19 square
     - V1.a. Two vias of different nets keep V1.b (0.22).
   * - Metal1 landing
     - 0.29 wide, 0.21 tall
     - V1.c (0.01) above and below, V1.c1 (0.05) left and right. It is drawn flat, because a trunk is horizontal and the flat landing is the least tall.
   * - Via1 rows
     - 0.76, 1.10, 1.44, 1.78, 2.12
     - ``metal2_wall.via_rows``. A Via1 on row 0.42 puts its landing 0.175 from the VSS rail, under M1.b (finding W2), and one on row 2.46 puts its Metal2 end 0.19 from what a via stack leaves on the VDD rail, under Mn.b (finding W3). Contacts on rows 0.42 and 2.46 reach a wall's Via1 through their net's Metal1.
   * - Via1 shift
     - 0 or 0.025 up or down
     - V1.a/2 + V1.c - M1.a/2. The landing is 0.025 taller than a wire at each side. Shifted by that much, it lines up with one edge of its row's wire and reaches only the row on the other side, where a centred landing comes 0.155 from the wires on both neighbouring rows, under M1.b (probe finding 8).
   * - Metal2
     - 0.20 wide
     - Mn.a, which encloses the Via1 by Mn.c (0.005) at its sides; M2.c1 (0.05) past each Via1 at its ends; at least Mn.d (0.144 um2), so at least 0.72 long; Mn.b (0.21) from any other Metal2.
   * - Rail clearance
     - ``rail_metal2_reach`` 0.145
     - The Metal2 that a power grid's via stack can leave on a rail reaches 0.145 from the rail's centre line (a 0.19 Via1 with M2.c1). A wall's Metal2 keeps Mn.b from it, so its Via1 centres lie between 0.50 and 2.44. The template's Via1 rows, shifted, lie between 0.735 and 2.145.

The kit's standard-cell LEF (``kit.cell_lef``) gives the width of the kit cell that ``--kit-cell`` names, which the router tries first. The generator refuses a template whose Via1 row is not a template row, or whose landing or Metal2 at a shifted row would break the M1.b or Mn.b clearance to the rails above. An access point (section 5) is modelled with its Via1 and a Metal2 pad of its pin's net, 0.20 by 0.29, so a wall and an access point never share a track where they meet (finding W1). A drawn Via1 also takes its place from its own net's access points, because the LEF covers a wall with an obstruction (finding C5). The access Via1 and Metal2 are part of the model only and are never drawn. Two Metal2 tracks are 0.48 apart, so two walls on neighbouring tracks keep 0.28 between them, and a wall on a cell's first or last track keeps 0.14 from the cell edge, which leaves 0.28 to a wall of the neighbouring cell.

6 Taps
------

``vi_tap`` is 3 sites wide (1.44 um). Its ties are given in Table 4.

.. list-table:: Table 4. Ties of vi_tap
   :header-rows: 1
   :widths: 22 30 48

   * - Tie
     - Activ (um)
     - Derivation
   * - N+ tie to VDD
     - x 0.52 to 0.92, y 1.85 to 2.49
     - Two contacts at x 0.72, y 2.00 and 2.34, with Cnt.c. NWell encloses it by 0.60 below and 0.45 above, over NW.e (0.24). pSD is cut around it with pSD.d1 (0.03) to the Activ and Cnt.g1 (0.09) to the contacts, and the cut is closed 0.42 below the top edge, more than pSD.a (0.31). An open cut was tried first and left a pSD neck under pSD.a where taps meet in mirrored rows.
   * - P+ tie to VSS
     - x 0.30 to 1.14, y 0.27 to 0.57
     - Two contacts on row 0.42. pSD covers it by pSD.c1 (0.03) and its contacts by Cnt.g2 (0.09).

Both ties exceed Act.d (0.122 um2). The pSD left beside the cut is 0.49 um wide on each side, over pSD.a, and the cut encloses 0.32 um2, over pSD.l (0.25 um2).

LU.a and LU.b allow 20 um from any diffusion to a tie. With taps every P um in a row, the farthest diffusion lies (P less the tie width) / 2 from a tie, so the narrower N+ tie (0.40 um) sets P at most 40.40 um. The tap pitch is 84 sites (40.32 um), which leaves 19.96 um.

7 Solver Limits
---------------

The solver section of the template holds the values of Table 5. Every limit on the work of the solver and the router is a count, never a time.

.. list-table:: Table 5. Solver limits
   :header-rows: 1
   :widths: 28 14 58

   * - Key
     - Value
     - Use
   * - seed
     - 7
     - Fixed random seed of the z3 checks.
   * - max_sites
     - 24
     - Largest cell width tried, in sites.
   * - max_fingers
     - 4
     - Most fingers of one device.
   * - rlimit_placement
     - 2e7
     - rlimit count of each placement check.
   * - rlimit_routing
     - 4e8
     - rlimit count of each selection check of the router.
   * - placements_per_width
     - 8
     - Placements drawn and routed at each width before the width is called undecided.
   * - span_steps
     - 4
     - Steps from half of the first placement's total net span to all of it, for the bound under which placements are drawn.
   * - offset_step
     - 0.01 um
     - Step of a placement's offset in its cell.
   * - offsets_per_placement
     - 2
     - Most offsets tried for one placement, spread over the cell's slack.
   * - reach_margin
     - 0.8 um
     - How far past its outermost terminals a net's candidates may run.
   * - poly_weight
     - 3
     - Search cost of poly over Metal1 of one length.
   * - candidates_per_net
     - 16
     - Candidate routes searched for each net before the first selection.
   * - candidates_per_round
     - 6
     - Candidate routes searched for a net in each negotiation round.
   * - rounds
     - 12
     - Negotiation rounds of one placement before it is undecided.
   * - fill_passes
     - 3
     - Passes of notch fillers before a candidate with notches left is dropped.
   * - rlimit_length
     - 2e7
     - rlimit count shared by the wire-length optimiser and the check one step below its answer.
