ViaLatch CI Budget
==================

1 Measured Stages
-----------------

CI must end within 60 minutes on a machine of 2 cores ("ViaLatch Architecture", section 11, Table 5). ``.ci/run`` prints the elapsed time of each of its stages. The times in Table 1 come from one run of ``.ci/run`` on a clean clone of commit 1b0ce7f on 2026-12-20, held to 2 cores with ``taskset -c 2,3`` and run with an empty HOME. The run ended in ``SIGNOFF OPEN`` for the library and ``SIGNOFF PARTIAL`` for the routing cases, and took 388 s in all.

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
     - 72
     - generator build 72 s, generator and enumerator with their tests (the tests run in the test stage)
   * - generate and prove 12 cells
     - 7
     - 2
     - generate cells 1 s (5 of 12 cells), prove placements 1 s (2 cells and 8 cases)
   * - read back and extract
     - 2
     - 0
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
     - 3
     - unit and pytest tests (ctest and pytest together)
   * - signoff run of the library, without faults
     - 8
     - 29
     - the signoff run less its faults check
   * - fault rebuilds and re-checks
     - 6
     - 138
     - the faults check of the signoff run, fault width_objective_low
   * - signoff run of the block
     - 8
     - not run
     - no block is built yet
   * - routing cases (not in Table 5)
     - none
     - 128
     - routing cases 94 s (4 cases, two at a time), signoff run of the cases 34 s
   * - total
     - 56
     - 388
     -

2 Generation
------------

The generate stage runs the cells in parallel, one process per core. With the route-parts router, vi_tie and vi_inv_1 each take about 2 s on one core and the tap and fills under 0.03 s (the runs of commit 0d06d7d in "ViaLatch Layout Generator", section 5). The grid router took 83 to 114 s for vi_tie. Each cell's solve report (``build/solve/NAME.json``) gives its time, every routing attempt with its model size and seconds, and, for each z3 stage, the calls and the largest resource count. The largest count of any check of the library's cells is 6.8e5, against the routing limit of 4e8.

The routing cases are not a stage of Table 5, and they run after the library's sign-off. In this run case_nand2 took 3 s, case_one_column_pin 20 s and case_inverter_pair 46 s, and case_latch8 ended after its 83 attempts from 5 to 10 sites without a route. Each attempt of an 8-transistor case costs about 1 s whether it routes or not, so the time of a case is set by the number of placements and offsets tried before one routes. That number is the figure to watch when the latches come.

No stage is over its budget. The generate stage holds 2 s of its 7 minutes with 5 of the 12 cells. The 12- to 18-transistor cases are not routed yet, and the generate budget is set again with their measured attempts when the placement for routing is built, because a latch that routes only after many unroutable placements would spend its time in those attempts.
