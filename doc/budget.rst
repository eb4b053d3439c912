ViaLatch CI Budget
==================

1 Measured Stages
-----------------

CI must end within 60 minutes on a machine of 2 cores ("ViaLatch Architecture", section 11, Table 5). ``.ci/run`` prints the elapsed time of each of its stages. The times in Table 1 come from one run of ``.ci/run`` on a clean clone of commit 804d61f on 2026-12-20, held to 2 cores with ``taskset -c 2,3`` and run with an empty HOME. The run ended in ``SIGNOFF OPEN`` for the library and ``SIGNOFF PARTIAL`` for the routing cases, and took 641 s in all.

.. list-table:: Table 1. Budget and measured time of each stage
   :header-rows: 1
   :widths: 34 14 14 38

   * - Stage (Table 5)
     - Budget (min)
     - Measured (s)
     - Stages of ``.ci/run`` in the run
   * - packages and virtual environment
     - 3
     - 22
     - packages 5 s, virtual environment 17 s
   * - generator build and unit tests
     - 3
     - 118
     - generator build 118 s, generator and enumerator with their tests (the tests run in the test stage)
   * - generate and prove 12 cells
     - 7
     - 24
     - generate cells 7 s (5 of 12 cells), prove placements 17 s (2 cells and 11 cases)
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
     - 30
     - unit and pytest tests (ctest and pytest together)
   * - signoff run of the library, without faults
     - 8
     - 42
     - the signoff run less its faults check
   * - fault rebuilds and re-checks
     - 6
     - 221
     - the faults check of the signoff run, fault width_objective_low
   * - signoff run of the block
     - 8
     - not run
     - no block is built yet
   * - routing cases (not in Table 5)
     - none
     - 184
     - routing cases 152 s (9 cases, two at a time), signoff run of the cases 32 s
   * - total
     - 56
     - 641
     -

2 Generation
------------

The generate stage runs the cells in parallel, one process per core. In this run vi_tie took 1.2 s and vi_inv_1 6.5 s, and the tap and fills under 0.02 s each. vi_inv_1 draws all 8 of its placements at 3 sites in search of a route without a missing contact, which is why it takes longer than before. Each cell's solve report (``build/solve/NAME.json``) gives its time, every width tried with its placements, every routing attempt with its model size and seconds, and, for each z3 stage, the calls and the largest resource count.

The routing cases are not a stage of Table 5, and they run after the library's sign-off. In this run case_one_column_pin took 3 s, case_split_stacks 7 s, case_nand2 10 s and case_inverter_pair 57 s. case_latch8 ended without a route from 8 to 10 sites. case_mux12 and case_latch14 stopped at the placement check at 24 sites, and case_icg16 and case_latchr18 at the check one site under their row span bound, each when the count of 2e7 ran out, after about 15 to 25 s each.

A later run of ``.ci/run`` on a clean clone of commit 87fb51d, which adds the poly bar and the solve report of a cell that routes at no width, ended with the same verdicts in 768 s on cores 0 and 1, while another run used two other cores for its first minutes. There the routing cases took 195 s and the fault check 282 s.

The fault check grew from 138 s to 221 s, because ``make prove`` now places 11 cases and the faulted build places them again. It is within its 6 minutes. No stage is over its budget, but the projection of the generate stage for the release's 12 cells does not fit its 7 minutes: proving that no placement of a latch-sized cell passes the wall rule costs 65 s to over 60 minutes for each ("ViaLatch Layout Generator", section 6). The generate budget cannot be set until the placement of latch-sized cells changes.
