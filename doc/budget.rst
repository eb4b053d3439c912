ViaLatch CI Budget
==================

1 Measured Stages
-----------------

CI must end within 60 minutes on a machine of 2 cores ("ViaLatch Architecture", section 11, Table 5). ``.ci/run`` prints the elapsed time of each of its stages. The times in Table 1 come from one run of ``.ci/run`` on a clean clone of commit 18dccf1 on 2026-12-20, held to 2 cores with ``taskset -c 0,1`` and run with an empty HOME, while measurement runs of the generator used the machine's other cores. The run ended in ``SIGNOFF OPEN`` for the library and ``SIGNOFF PARTIAL`` for the routing cases, and took 1326 s in all. The previous table, of commit 804d61f, gave 641 s.

.. list-table:: Table 1. Budget and measured time of each stage
   :header-rows: 1
   :widths: 34 14 14 38

   * - Stage (Table 5)
     - Budget (min)
     - Measured (s)
     - Stages of ``.ci/run`` in the run
   * - packages and virtual environment
     - 3
     - 17
     - packages 5 s, virtual environment 12 s
   * - generator build and unit tests
     - 3
     - 135
     - generator build 135 s, generator and enumerator with their tests (the tests run in the test stage)
   * - generate and prove 12 cells
     - 7
     - 21
     - generate cells 8 s (5 of 12 cells), prove placements 13 s (2 cells and 11 cases)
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
     - 141
     - unit and pytest tests (ctest and pytest together)
   * - signoff run of the library, without faults
     - 8
     - 35
     - the signoff run less its faults check
   * - fault rebuilds and re-checks
     - 6
     - 238
     - the faults check of the signoff run, fault width_objective_low
   * - signoff run of the block
     - 8
     - not run
     - no block is built yet
   * - routing cases (not in Table 5)
     - none
     - 738
     - routing cases 706 s (10 cases, two at a time), signoff run of the cases 32 s
   * - total
     - 56
     - 1326
     -

2 Generation
------------

The generate stage runs the cells in parallel, one process per core. In this run vi_tie took 1.8 s and vi_inv_1 8.2 s, and the tap and fills under 0.03 s each. Flat pad landings, which shorten the wire, about double the time of a cell ("ViaLatch Layout Generator", section 5a). Each cell's solve report (``build/solve/NAME.json``) gives its time, every width tried with its placements, every routing attempt with its model size and seconds, and, for each z3 stage, the calls and the largest resource count.

The routing cases are not a stage of Table 5, and they run after the library's sign-off. In this run case_wall_inverter took 8 s, case_split_stacks 11 s, case_one_column_pin 12 s, case_nand2 17 s and case_inverter_pair 77 s. The latch-sized cases draw 2 placements a width in CI, where the measured runs draw the template's 8: case_latch8 took 595 s from 8 to 10 sites in Metal1 and poly and from 5 to 10 sites with Metal2 walls, case_mux12 207 s and case_latch14 322 s at their kit widths, and case_icg16 57 s and case_latchr18 62 s, where the placement model gives no answer within its count at their kit widths in either stage. None of them routes. The unit tests grew from 30 to 141 s, 110 s of it in RunReport.UnroutedCellWritesItsReportOnly, which runs the Metal2 stage of case_split_stacks at 3 and 4 sites; the commit after this run draws 2 placements a width in that test. The fault check grew from 221 to 238 s.

3 Projection of the Generate Stage
----------------------------------

"ViaLatch Layout Generator", section 6, Table 6, projects the generate stage of the release's 12 cells from the measured runs of commit 46ca88c at the kit cells' widths with the template's 8 placements a width: about 4,000 s on one core, 34 minutes on 2 cores, against the 7 minutes of Table 5, and without one latch-sized cell written. The time of a latch-sized cell is now set by its routing attempts, about 30 to 60 s each, and no longer by a proof that no placement exists. No stage of CI is over its budget, but the generate budget cannot be met or set until a latch-sized cell routes.
