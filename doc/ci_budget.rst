CI run budget
=============

CI must end within 60 minutes on the 8-core machine that runs it. The figures below are measured, and each names the run that made it. Times are wall-clock seconds unless they are given as ngspice job time, which is the sum of the times of the ngspice jobs and counts every core.

Steps of CI
-----------

The run was ``bash .ci/run`` with ``CI=true`` and an empty HOME, on a clean clone of commit 567dbbd on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Debian packages
     - 2
   * - Python environment
     - 34
   * - Layout
     - 8
   * - LEF
     - 0
   * - Extraction
     - 2
   * - Unit tests (126)
     - 50
   * - Characterisation and Liberty (``make lib``)
     - 27
   * - Verilog
     - 2
   * - Routed block (``make block``)
     - 82
   * - ``signoff run``
     - 32
   * - Total
     - 239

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
     - 20.4
     - CI run above
   * - ki_cel2_1
     - slow
     - 100
     - 25.9
     - CI run above
   * - ki_cel2_1
     - hot
     - 100
     - 19.1
     - CI run above
   * - ki_isst_1
     - typ
     - 100
     - 27.6
     - CI run above
   * - ki_isst_1
     - slow
     - 100
     - 31.3
     - CI run above
   * - ki_isst_1
     - hot
     - 100
     - 28.3
     - CI run above
   * - sg13g2_dlhq_1
     - typ
     - 500
     - 527.7
     - ``python -m kilt.characterise sg13g2_dlhq_1 --corner typ --descriptions tests/cases --no-area``, once, outside CI

The three corners of both C-elements took 26.1 s of wall time on 8 workers. Each of the 100 runs of a C-element corner is one transient (98 for the two arcs, each with rise and fall, and 2 for leakage). The 500 runs of the latch are 98 arc transients, 2 leakage runs, about 300 runs of the 12 setup and hold searches and 96 runs of the pulse-width searches, and took 105.8 s of wall time, set by the longest search. A constraint or pulse-width run costs about 1 s, because it holds 20 ns after the GATE edge at a largest step of 20 ps and every round of a search starts its own ngspice process.

Projection for eight cells
--------------------------

The projection scales the measured job time with the transistor count of the architecture's cell table, and takes the three corners together as 3.2 times typ, as measured on ki_cel2_1. It is an estimate, not a measurement.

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
     - 1.5
   * - ki_cel2_2
     - 14
     - ki_cel2_1
     - 1.9
   * - ki_dicelat_1
     - 24
     - sg13g2_dlhq_1
     - 37
   * - ki_dicelat_2
     - 28
     - sg13g2_dlhq_1
     - 44
   * - ki_dnulat_1
     - 50
     - sg13g2_dlhq_1
     - 78
   * - ki_dicedff_1
     - 48
     - sg13g2_dlhq_1
     - 75
   * - ki_mtxlat_1
     - 90
     - sg13g2_dlhq_1
     - 141
   * - Total
     -
     -
     - 380

380 minutes of job time is at least 47 minutes of wall time on 8 workers, against the 14 minutes (108 CPU-minutes) that the architecture estimated, so characterisation of the whole set at today's cost does not fit in CI. The latch searches are the cost. Two measures are known to cut it and must be taken before the later latches land. One ngspice session for each whole search, instead of one process for each round, saves the start-up of about 0.2 s on every run. A largest step of 200 ps during the quiet 20 ns made a search of sg13g2_dlhq_1 2.3 times faster, but it moved six of 16 entries, each with a 2.5074 ns slew on D or GATE, by 20 to 88 ps in a one-off comparison on sg13g2_dlhq_1 at typ, so it is not used until the arcs check of ``signoff run`` has been run against it on a latch of ours. A largest step of 50 ps in the same comparison was only 1.23 times faster and moved one entry by 21 ps, which is one bisection step at that grid point.
