ViaLatch CI Budget
==================

1 Measured Stages
-----------------

CI must end within 60 minutes on a machine of 2 cores ("ViaLatch Architecture", section 11, Table 5). ``.ci/run`` prints the elapsed time of each of its stages. The times in Table 1 come from one run of ``.ci/run`` on a clean clone of commit 7c922d4 on 2026-12-19, held to 2 cores with ``taskset -c 0,1`` and run with an empty HOME. The run ended in ``SIGNOFF OPEN`` and took 304 s in all.

.. list-table:: Table 1. Budget and measured time of each stage
   :header-rows: 1
   :widths: 34 14 14 38

   * - Stage (Table 5)
     - Budget (min)
     - Measured (s)
     - Stages of ``.ci/run`` in the run
   * - packages and virtual environment
     - 3
     - 10
     - packages 2 s, virtual environment 8 s
   * - generator build and unit tests
     - 3
     - 46
     - generator build 46 s, generator and enumerator with their tests (the tests run in the test stage, 0.4 s)
   * - generate and prove 12 cells
     - 7
     - 114
     - generate cells 113 s (5 of 12 cells), prove placements 1 s (2 cells and 8 cases)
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
     - 27
     - the signoff run less its faults check
   * - fault rebuilds and re-checks
     - 6
     - 104
     - the faults check of the signoff run, fault width_objective_low
   * - signoff run of the block
     - 8
     - not run
     - no block is built yet
   * - total
     - 56
     - 304
     -

2 Generation
------------

The generate stage runs the cells in parallel, one process per core. Its time is set by vi_tie, which took 113 s here, 83 s in the run of commit 4e240a0 and 103 s in that of commit 342c83f. The placement and the wire length (5.85 um) are the same in all three runs. Between the runs of commits 342c83f and 4e240a0 the routing model gained the poly jogs of split columns, and before this run it gained the check for every contact. The resource count of the wire-length proof moved with them, from 1.52e8 to 1.46e8 and then to 1.83e8. vi_inv_1 took 5 s, and the tap and fills take under 0.01 s each. Each cell's solve report (``build/solve/NAME.json``) gives its time and, for each z3 stage, the calls and the largest resource count that the solver reported. For vi_tie in this run the two stages of the wire length reported by far the largest counts, 4.1e7 for the optimiser's search for the least wire length and 1.83e8 for the solver after the check one step below that proves it. Every other stage stayed under 4e5.

The routing limit of each check was raised from 1.5e8 to 4e8 after the run of commit 342c83f, because the count of that proof came too close to the limit. A limit only ends a check that would run past it, so the raise changes no result.

No stage is over its budget. The generate stage holds 1.9 of its 7 minutes with 5 of the 12 cells, while the latches have 12 to 18 transistors. The proof of the wire length grows fastest with the size of the routing grid, so the generate budget is the first to be set again, with the measured counts of the routing cases, when the routing model is completed at latch scale.
