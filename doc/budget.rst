ViaLatch CI Budget
==================

1 Measured Stages
-----------------

CI must end within 60 minutes on a machine of 2 cores ("ViaLatch Architecture", section 11, Table 5). ``.ci/run`` prints the elapsed time of each of its stages. The times in Table 1 come from one run of ``.ci/run`` on a clean clone of commit d0a9ead on 2026-12-21, held to 2 cores with ``taskset -c 0,1`` and run with an empty HOME, while measurement runs of the generator used the machine's other cores. The run ended in ``SIGNOFF OPEN`` for the library and ``SIGNOFF PARTIAL`` for the routing cases, and took 739 s in all. The previous table, of commit 18dccf1, gave 1326 s.

.. list-table:: Table 1. Budget and measured time of each stage
   :header-rows: 1
   :widths: 34 14 14 38

   * - Stage (Table 5)
     - Budget (min)
     - Measured (s)
     - Stages of ``.ci/run`` in the run
   * - packages and virtual environment
     - 3
     - 15
     - packages 4 s, virtual environment 11 s
   * - generator build and unit tests
     - 3
     - 83
     - generator build 83 s, generator and enumerator with their tests (the tests run in the test stage)
   * - generate and prove 12 cells
     - 7
     - 2
     - generate cells 1 s (5 of 12 cells), prove placements 1 s (2 cells and 11 cases)
   * - read back and extract
     - 2
     - 1
     - read back; extraction runs inside the signoff run
   * - characterise 12 cells at 2 corners, 3 with the block
     - 8
     - not run
     - the characteriser is not built yet
   * - both blocks, synthesis to routed GDS
     - 8
     - not run
     - no block is built yet
   * - pytest
     - 3
     - 44
     - unit and pytest tests (ctest and pytest together)
   * - signoff run of the library, without faults
     - 8
     - 34
     - the signoff run less its faults check
   * - fault rebuilds and re-checks
     - 6
     - 98
     - the faults check of the signoff run, faults width_objective_low and width_objective_low_routed
   * - signoff run of the block
     - 8
     - not run
     - no block is built yet
   * - routing cases (not in Table 5)
     - none
     - 462
     - routing cases 423 s (5 cases, two at a time), prove routed cases under 1 s, signoff run of the cases 39 s
   * - total
     - 56
     - 739
     -

2 Generation
------------

The generate stage runs the cells in parallel, one process per core. vi_tie and vi_inv_1 are routed at their kit cells' widths, which are their placement optima, and took 0.16 s and 0.13 s on one core in measurement runs of commit d0a9ead, and 0.23 s and 0.17 s in those of commit 4157ead ("ViaLatch Layout Generator", section 5). The tap and fills take under 0.05 s each. Each cell's solve report (``build/solve/NAME.json``) gives its time, every width tried with its placements and status, every routing attempt with its grid, candidates, clauses, rounds and seconds, and, for each z3 stage, the calls and the largest resource count.

The routing cases are not a stage of Table 5, and they run after the library's sign-off, two at a time. Their one-core times in measurement runs of the same commit outside CI were case_nand2 0.58 s, case_one_column_pin 0.80 s, case_inverter_pair 106 s, case_split_stacks 169 s and case_mux2_tg 197 s. The last three spend their time on widths that do not route (their failed attempts run the template's 12 rounds) and on the wire-length proof. The later commit 4157ead proves the wire length in under a second, and case_mux2_tg there routes at 8 sites in 403 s on one core, after two undecided widths ("ViaLatch Layout Generator", section 5). Each fault now rebuilds only the generator and the enumerator and regenerates vi_tie and vi_inv_1, so the two faults together took 98 s, where the one fault of the previous table took 238 s.

3 Projection of the Generate Stage
----------------------------------

No latch-sized case is routed in this part of build step 3, so the generate stage of the release's 12 cells cannot be projected from measured latch-sized runs yet; the next part measures them against the 7 minutes of Table 5. The cells of up to 6 transistors that route at their kit cells' widths take under 1 s each on one core. No stage of CI is over its budget.
