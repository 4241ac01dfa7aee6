CI run budget
=============

CI must end within 60 minutes on the 8-core machine that runs it. The figures below are measured, and each names the run that made it. Times are wall-clock seconds unless they are given as ngspice job time, which is the sum of the times of the ngspice jobs and counts every core.

Steps of CI
-----------

The run was ``bash .ci/run`` with ``CI=true`` and an empty HOME, on a clean clone of commit 1bfc2b5 on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Debian packages
     - 2
   * - Python environment
     - 41
   * - Layout
     - 14
   * - LEF
     - 1
   * - Extraction
     - 2
   * - Unit tests (129)
     - 77
   * - Characterisation and Liberty (``make lib``)
     - 269
   * - Verilog
     - 4
   * - Routed block (``make block``)
     - 85
   * - ``signoff run``
     - 47
   * - Total
     - 543

The unit tests include the ngspice cases of the characteriser. In a separate ``pytest --durations`` run on the same machine, the latch path on sg13g2_dlhq_1 at one grid point took 12.7 s and the leakage case with its 20 us transient 6.6 s.

Characterisation
----------------

The characteriser runs one ngspice process for each arc, for the leakage states and for each constraint search of a cell at a corner, and spreads them over the workers. It prints the runs and the job time of each cell and corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Runs
     - ngspice job time (s)
     - Run
   * - ki_cel2_1
     - typ
     - 100
     - 19.4
     - CI run above
   * - ki_cel2_1
     - slow
     - 100
     - 25.8
     - CI run above
   * - ki_cel2_1
     - hot
     - 100
     - 19.2
     - CI run above
   * - ki_isst_1
     - typ
     - 100
     - 30.2
     - CI run above
   * - ki_isst_1
     - slow
     - 100
     - 37.7
     - CI run above
   * - ki_isst_1
     - hot
     - 100
     - 30.1
     - CI run above
   * - ki_dicelat_1
     - typ
     - 516
     - 539.4
     - CI run above
   * - ki_dicelat_1
     - slow
     - 516
     - 599.2
     - CI run above
   * - ki_dicelat_1
     - hot
     - 516
     - 621.7
     - CI run above
   * - sg13g2_dlhq_1
     - typ
     - 500
     - 527.7
     - ``python -m kilt.characterise sg13g2_dlhq_1 --corner typ --descriptions tests/cases --no-area``, once, outside CI

The three cells at three corners took 266.9 s of wall time on 8 workers, set by the longest search of ki_dicelat_1. Each of the 100 runs of a C-element corner is one transient (98 for the two arcs, each with rise and fall, and 2 for leakage). The 500 runs of sg13g2_dlhq_1 are 98 arc transients, 2 leakage runs, about 300 runs of the 12 setup and hold searches and 96 runs of the pulse-width searches, and took 105.8 s of wall time, set by the longest search. A constraint or pulse-width run costs about 1 s, because it holds 20 ns after the GATE edge at a largest step of 20 ps and every round of a search starts its own ngspice process.

Projection for eight cells
--------------------------

The projection scales the measured job time of three corners with the transistor count of the architecture's cell table, from ki_cel2_1 for the C-elements and from ki_dicelat_1 for the latches and the flip-flop. It is an estimate, not a measurement.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - Scaled from
     - ngspice job time, three corners (min)
   * - ki_cel2_1
     - 8
     - measured
     - 1.1
   * - ki_isst_1
     - 12
     - measured
     - 1.6
   * - ki_cel2_2
     - 14
     - ki_cel2_1
     - 1.9
   * - ki_dicelat_1
     - 26
     - measured
     - 29.3
   * - ki_dicelat_2
     - 28
     - ki_dicelat_1
     - 32
   * - ki_dnulat_1
     - 50
     - ki_dicelat_1
     - 56
   * - ki_dicedff_1
     - 48
     - ki_dicelat_1
     - 54
   * - ki_mtxlat_1
     - 90
     - ki_dicelat_1
     - 102
   * - Total
     -
     -
     - 278

278 minutes of job time is at least 35 minutes of wall time on 8 workers, against the 14 minutes (108 CPU-minutes) that the architecture estimated. With the other steps (about 5 minutes today, and the strike benches still to come) the whole set at today's cost leaves no margin in the 60 minutes of CI. The latch searches are the cost, and it must come down before the later latches land. One ngspice session for each whole search, instead of one process for each round, would save the start-up of about 0.2 s, a fifth of a constraint run. A largest step of 200 ps during the quiet 20 ns made a search of sg13g2_dlhq_1 2.3 times faster, but it moved six of 16 entries, each with a 2.5074 ns slew on D or GATE, by 20 to 88 ps in a one-off comparison on sg13g2_dlhq_1 at typ, so it is not used until the arcs check of ``signoff run`` has been run against it on a latch of ours. A largest step of 50 ps in the same comparison was only 1.23 times faster and moved one entry by 21 ps, which is one bisection step at that grid point.
