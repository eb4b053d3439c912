ViaLatch Register-File Block
============================

1 Design
--------

The register-file block is an 8-word by 8-bit latch register file that proves the library in a placed and routed design. Every word is 8 vi_dlhq_1 latches clocked by one vi_icg_1, and a vi_ckmux2_1 selects between two clocks ("ViaLatch Architecture", section 7). The block is not built yet. This document holds the port rules that the block and its testbench must follow when it is built.

2 Ports
-------

The ports are listed in Table 1.

.. list-table:: Table 1. Ports
   :header-rows: 1
   :widths: 16 12 8 64

   * - Port
     - Direction
     - Width
     - Description
   * - clk_a, clk_b
     - input
     - 1
     - The two clocks.
   * - clk_sel
     - input
     - 1
     - Clock select. It changes only while both clocks are stopped low, and both clocks stay low until the multiplexer output has settled.
   * - we
     - input
     - 1
     - Write enable, sampled at the rising clock edge.
   * - waddr
     - input
     - 3
     - Write address, sampled with we.
   * - wdata
     - input
     - 8
     - Write data. It is held after the falling edge of the write cycle at the port for at least the slow-corner delay of vi_ckmux2_1 loaded by 8 clock gates, plus that of vi_icg_1 loaded by 8 latches, plus the hold time of vi_dlhq_1.
   * - raddr
     - input
     - 3
     - Read address.
   * - rdata
     - output
     - 8
     - Read data, combinational from the latches.

3 Reasons
---------

A clock stopped high on the unselected input would give a rising edge at the multiplexer output when clk_sel changes. The gate of a word whose write is set up would then open, and the word would take wdata with no clock edge from either source. The testbench asserts the clk_sel rule on every change of clk_sel.

The latches of a word close only after the falling clock edge has passed the multiplexer and the word's clock gate. Data that changes at the port's falling edge would still reach the open latches, so wdata needs the hold time above. The block's step checks it with a timed simulation at the slow corner.

Neither rule has been simulated yet, because neither the latch cells nor the block exist. Both stay on the pending list under the row of the block.
