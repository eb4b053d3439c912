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
   * - Gate contact row
     - y = 1.25
     - A poly pad of Cnt.a plus twice Cnt.d (0.30) spans y 1.10 to 1.40 and keeps Gat.d (0.07) to both bands. Its contact keeps Cnt.e (0.14) to both bands.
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

The generator routes Metal1 on the rows of Table 2. A contact needs Cnt.c (0.07) of Activ around it, so the rows in a band are placed from the band edge nearest the rail at steps of M1.a plus M1.b (0.34). Each row lists the least device width that can take a contact there.

.. list-table:: Table 2. Routing rows
   :header-rows: 1
   :widths: 16 16 68

   * - y (um)
     - Band
     - Contact
   * - 0.42
     - NMOS
     - Contact 0.34 to 0.50, needs W of 0.30. Its Metal1 bottom at 0.34 keeps M1.b from the rail edge at 0.14.
   * - 0.76
     - NMOS
     - Contact 0.68 to 0.84, needs W of 0.64.
   * - 1.25
     - gate
     - Poly pad contacts only.
   * - 1.80
     - PMOS
     - Contact 1.72 to 1.88, needs W of 0.98.
   * - 2.14
     - PMOS
     - Contact 2.06 to 2.22, needs W of 0.64.
   * - 2.48
     - PMOS
     - Contact 2.40 to 2.56, needs W of 0.30. Its Metal1 top at 2.56 is 0.24 from the VDD rail.

A contact's Metal1 reaches M1.c1 (0.05) past the contact in x and is flush in y, so that rows 0.34 apart keep M1.b.

4 Columns and Pitches
---------------------

Gate centres follow the rules below. A gate is L = 0.13 um (Gat.a1 and Gat.a2).

* A shared terminal with a contact puts the next gate 0.51 away: L plus twice Cnt.f (0.11) plus Cnt.a (0.16).
* A shared terminal without a contact, a node of a series stack that nothing else touches, puts the next gate 0.31 away: L plus Gat.b.
* An unshared terminal, at a break or a row end, carries its own contact and reaches 0.34 past its gate edge: Cnt.f plus Cnt.a plus Cnt.c. Two such terminals are Act.b apart, so gates across a break are 1.02 apart.
* A contact column lies 0.255 from its gate centre.
* NMOS and PMOS gates of one net may share a column, with one stripe through the gate row. Gates of different nets in the two bands stay 0.31 apart, or share a column as a split gate.

A split gate cuts the column's poly in the gap between the bands. The NMOS stripe ends on a jog of Gat.a (0.13) high whose bottom is Gat.d above the NMOS band (y 1.01 to 1.14), and the PMOS stripe starts on a second jog Gat.b higher (y 1.32 to 1.45), which keeps Gat.d to the PMOS band. The stripes keep their Gat.c end caps (1.14 is above 0.94 + 0.18, and 1.32 is below 1.56 less 0.18). Each jog runs sideways to a pad of its own in the gate row, and a pad joins the jogs and the bar of its column, so the router must keep each pad Gat.b from the other net's stripe. The placement model allows split columns wherever the pitches allow them. Whether their pads fit is decided by the router, so a split column can make the routed width greater than the placement optimum.

Where two devices of different width share a terminal, the wider diffusion starts Gat.d (0.07) from the narrower gate, and contacts in that column use the rows of the narrower device.

5 Pins and Access
-----------------

Metal2 tracks run vertically at x = 0.24 + 0.48 k in the cell, at the centre of each site. An access point is a Via1 (V1.a, 0.19 square) centred on a track and a routing row, with a Metal1 enclosure of V1.c (0.01) on two sides and V1.c1 (0.05) on the other two, so it needs a Metal1 pad of 0.29 by 0.21 in either orientation. Every signal pin has at least two access points, and the access pads are part of the routing model, so their spacing to all other Metal1 is checked by the solver. Rails are the only Metal1 that touches a cell edge.

6 Taps
------

``vi_tap`` is 3 sites wide (1.44 um). Its ties are given in Table 3.

.. list-table:: Table 3. Ties of vi_tap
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

The solver section of the template holds the fixed seed (7), the largest width tried (24 sites), the most fingers of one device (4), the rlimit counts of placement (2e7) and of routing (4e8) for each z3 check, the number of placements enumerated at each width (8), the offset step of a placement in its cell (0.01 um), and the rounds allowed for the Metal1 area repair (8). Every limit is a count, never a time.
