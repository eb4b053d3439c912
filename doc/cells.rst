ViaLatch Cells
==============

1 Cells of the Current Build
----------------------------

Five row cells are generated in the current build. Every cell is 2.94 um high and a whole number of 0.48 um sites wide. Table 1 places each width and area beside the nearest cell of sg13g2_stdcell, whose cells are 3.78 um high.

.. list-table:: Table 1. Cell widths and areas
   :header-rows: 1
   :widths: 14 26 8 10 12 22 10 10

   * - Cell
     - Function
     - Sites
     - Width (um)
     - Area (um2)
     - Nearest kit cell
     - Kit width (um)
     - Kit area (um2)
   * - vi_tap
     - N+ tie to VDD, P+ tie to VSS
     - 3
     - 1.44
     - 4.2336
     - none
     -
     -
   * - vi_fill_1
     - fill
     - 1
     - 0.48
     - 1.4112
     - sg13g2_fill_1
     - 0.48
     - 1.8144
   * - vi_fill_2
     - fill
     - 2
     - 0.96
     - 2.8224
     - sg13g2_fill_2
     - 0.96
     - 3.6288
   * - vi_tie
     - HI = 1 and LO = 0
     - 4
     - 1.92
     - 5.6448
     - sg13g2_tiehi and sg13g2_tielo
     - 1.92 each
     - 7.2576 each
   * - vi_inv_1
     - Y = !A
     - 3
     - 1.44
     - 4.2336
     - sg13g2_inv_1
     - 1.44
     - 5.4432

The widths and areas of the ViaLatch cells are the figures ``CELL.area_um2`` of the lvs check in the run named in section 4, taken from the cell outline. The kit's figures are the SIZE lines of the kit's LEF and the areas of its typical Liberty. vi_tie gives both constants in the width of one kit tie cell, and vi_inv_1 has the width of sg13g2_inv_1 at 78% of its area.

2 Device Sizes
--------------

Table 2 gives the transistor widths. Every device lies inside its band (NMOS 0.67 um, PMOS 1.07 um), so no device is folded. L is 0.13 um throughout.

.. list-table:: Table 2. Device widths
   :header-rows: 1
   :widths: 14 14 14 58

   * - Cell
     - Device
     - W (um)
     - Reason
   * - vi_inv_1
     - MN0
     - 0.67
     - The NMOS band's full width.
   * - vi_inv_1
     - MP0
     - 0.92
     - 0.67 times 1.37, the square root of r = 1.89, which the plan gives for the typical corner. This is beta for the least delay, and it fits the PMOS band.
   * - vi_tie
     - MN0
     - 0.30
     - Diode that holds net1 at VSS. It carries only leakage, so it takes the least width that still takes a contact.
   * - vi_tie
     - MP0
     - 0.92
     - Drives HI. It matches the inverter's PMOS.
   * - vi_tie
     - MN1
     - 0.67
     - Drives LO, gated by HI. It matches the inverter's NMOS.

The inverter has less drive than sg13g2_inv_1 (0.74 and 1.12 um), because the 7-track bands are narrower. It is compared with the kit cell at its own drive. The ratio r has not yet been measured by the project's own bench. The sizing study will measure r and both candidate ratios at each corner, choose beta by the energy per transition, and may change these widths.

In vi_tie no gate is tied to a rail. MN0 is a diode from net1 to VSS, so net1 settles at VSS, MP0 conducts and HI is held at VDD, and HI turns MN1 on so that LO is held at VSS.

3 Rules for Cells Not Yet Built
-------------------------------

The latches, the clock gate and the clock multiplexer follow in later steps. Two rules are set now for them.

* No output pin is a node of a storage loop. Q of every latch is driven by its own inverter or gate outside the feedback path, so a heavy load or noise on Q cannot disturb the stored value.
* A setup, hold, recovery or removal point is accepted only when the final state is correct, the output delay is within 10% of its value with the input long settled, and no output that should stay still moves by more than 10% of VDD. The clock gate's setup and hold of E against the rising CLK are found with this rule.

4 Run
-----

The figures of section 1 were made by ``.ci/run`` on a clean clone of commit d0a9ead on 2026-12-21 (generation by ``make cells``, measurement by ``signoff run signoff/vialatch.toml``), and they equal those of the run of commit 4e240a0 on 2026-12-19.
