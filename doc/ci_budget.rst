CI run budget
=============

CI must end within 60 minutes, and the ngspice job time of a whole run, the characterisation and every bench that ``signoff`` runs together, is kept under 100 CPU-minutes, of which 40 are allowed for characterisation. The figures below are measured, and each names the run that made it. Times are wall-clock seconds unless they are given as ngspice job time, which is the sum of the times of the ngspice jobs and counts every core.

Steps of CI
-----------

The run was ``bash .ci/run`` with ``CI=true`` and an empty HOME, on a clean clone of commit 51e25bc on an 8-core machine, with nothing else running.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - Debian packages
     - 2
   * - Python environment
     - 36
   * - Layout
     - 13
   * - LEF
     - 1
   * - Extraction
     - 2
   * - Unit tests (196)
     - 97
   * - Characterisation and Liberty (``make lib``)
     - 49
   * - Verilog
     - 3
   * - Routed block (``make block``)
     - 74
   * - ``signoff run``
     - 43
   * - Total
     - 320

In that run the characterisation took 48.6 s of wall time on 8 workers, and ki_dicelat_1 took 76.3 s (typ), 86.3 s (slow) and 69.1 s (hot) of ngspice job time, against 598.7 s, 588.6 s and 605.4 s in the CI run of ab01389. The unit tests include the ngspice cases of the characteriser and the searches of sg13g2_dlhq_1 over the kit's grid (tests/test_kit_constraints.py).

A later run of ``bash .ci/run`` with ``CI=true`` and an empty HOME, on a clean clone of commit 7b51003 with nothing else running, took 376 s in all. Its steps took 3 s for the Debian packages, 34 s for the Python environment, 12 s for the layout, 1 s each for the LEF and the extraction, 103 s for the unit tests (215), 60 s for characterisation and Liberty, 4 s for the Verilog, 100 s for the routed block and 58 s for ``signoff run``. ki_mtxlat_1 is not drawn, so the characterisation in CI still covers the three drawn cells, and the matrix latch adds no CI time yet.

The first run with ki_mtxlat_1 drawn was ``bash .ci/run`` with ``CI=true`` and an empty HOME, on a clean clone of commit 0b9c897 on the 8-core machine, and took 624 s in all. Its steps took 3 s for the Debian packages, 24 s for the Python environment, 50 s for the layout (the matrix latch's macro routes its nets in about 35 s), 1 s for the LEF, 2 s for the extraction, 104 s for the unit tests (227), 220 s for characterisation and Liberty, 3 s for the Verilog, 127 s for the routed block and 90 s for ``signoff run``. The characterisation took 219.5 s of wall time on 8 workers, and ki_mtxlat_1 took 379.2 s (typ), 459.5 s (slow) and 291.7 s (hot) of ngspice job time in it, about a fifth more than in the quiet run of the projection below. ``signoff run`` builds the dropped-interlock fault's layout again, which routes the matrix latch a second time. With the strike benches, the run of ``bash .ci/run`` on a clean clone of commit 7efb17d (same machine, CI=true, empty HOME) took 582 s in all: 35 s for the layout, 72 s for the unit tests (248), 189 s for characterisation and Liberty, 100 s for the routed block and 157 s for ``signoff run``, 67 s more than before for the strike benches and the polarity fault.

Characterisation
----------------

Each arc and each set of leakage states is one ngspice process that loops over its points. Each constraint search (one for each D edge, giving setup and hold together) and each pulse-width search keeps one ngspice process open in pipe mode and decides every run from the one before. The characteriser prints the runs and the job time of each cell and corner, and the time of each job.

The old and the new searches were timed in one run on one machine, back to back and with nothing else running: ``python -m kilt.characterise ki_cel2_1 ki_isst_1 ki_dicelat_1`` at typ, slow and hot, first from a work tree of commit ab01389 (the searches before this change) and then from the work tree of this change, both on the netlists that ``signoff extract`` wrote at this change.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Runs, old
     - ngspice job time, old (s)
     - Runs, new
     - ngspice job time, new (s)
   * - ki_cel2_1
     - typ
     - 100
     - 24.3
     - 100
     - 17.9
   * - ki_cel2_1
     - slow
     - 100
     - 31.2
     - 100
     - 23.5
   * - ki_cel2_1
     - hot
     - 100
     - 22.8
     - 100
     - 15.9
   * - ki_isst_1
     - typ
     - 100
     - 33.3
     - 100
     - 20.9
   * - ki_isst_1
     - slow
     - 100
     - 42.0
     - 100
     - 30.1
   * - ki_isst_1
     - hot
     - 100
     - 31.7
     - 100
     - 21.0
   * - ki_dicelat_1
     - typ
     - 516
     - 649.5
     - 311
     - 85.1
   * - ki_dicelat_1
     - slow
     - 516
     - 644.2
     - 315
     - 82.5
   * - ki_dicelat_1
     - hot
     - 516
     - 560.7
     - 314
     - 78.1

The whole characterisation took 287.6 s of wall time and 33.0 CPU-minutes with the old searches, and 54.5 s and 6.2 CPU-minutes with the new ones. ki_dicelat_1 now takes 7.2 to 7.8 times less job time at each corner. Its 85.1 s at typ were 15.9 s for the D arc, 28.5 s for the GATE arc, 3.1 s for leakage, 14.3 s and 19.1 s for the two constraint searches and 4.1 s for the width search, so the arcs are now the larger part. The C-elements gained because every point now changes its sources in place with ``alter`` instead of reading the circuit again with ``reset`` (75 ms a point on ki_dicelat_1).

The cost fell for four reasons, each seen on ki_dicelat_1 at typ. A run of the old searches lasted 27 ns at a 20 ps largest step and started its own ngspice process, about 1.4 s in all. A run of the new searches starts 0.3 ns before its first edge and ends a 2 ns window after its last edge, 2.6 ns at the fastest grid point (0.10 s) and about 7 ns at the slowest (0.3 s), in a process that stays open. Setup and hold of one D edge share their runs until one lands between the two boundaries, and a width that passes at one full ramp takes one run, so the runs of the searches fell from 416 to 211. A run whose two edges both take longer than 0.5 ns has a largest step of 50 ps, which saved 18% of the search time in a one-off run.

Settle window
-------------

A constraint or width run is judged on Q and every storage node at the end of its settle window. The window is three times the slowest settling of Q and the storage nodes after a fast D edge while the latch is transparent, and never less than 2 ns after the last edge. Each search measures that settling on the cell at its corner before its first trial. A run near a boundary settles more slowly than a clean capture, and a window that is too short only makes a constraint pessimistic, so the factor of three leaves room without hiding a node that floats. Every window of the run above came out at the 2 ns floor.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Slowest settling after D (ns)
     - Window (ns)
     - Run
   * - ki_dicelat_1
     - typ
     - 0.365
     - 2.00
     - the new characterisation above
   * - ki_dicelat_1
     - slow
     - 0.505
     - 2.00
     - the new characterisation above
   * - ki_dicelat_1
     - hot
     - 0.345
     - 2.00
     - the new characterisation above
   * - sg13g2_dlhq_1
     - typ
     - 0.206
     - 2.00
     - ``python -m kilt.characterise sg13g2_dlhq_1 --descriptions tests/cases --no-area`` at typ, slow and hot, once
   * - sg13g2_dlhq_1
     - slow
     - 0.305
     - 2.00
     - as above
   * - sg13g2_dlhq_1
     - hot
     - 0.206
     - 2.00
     - as above
   * - ki_mtxlat_1 (schematic)
     - typ
     - 0.605
     - 2.00
     - the characterisation of the schematic at three corners (see the projection)
   * - ki_mtxlat_1 (schematic)
     - slow
     - 0.945
     - 2.84
     - as above
   * - ki_mtxlat_1 (schematic)
     - hot
     - 0.625
     - 2.00
     - as above

Largest step
------------

The largest step of a constraint or width run is a tenth of its faster edge, between 20 and 50 ps. A one-off comparison on ki_dicelat_1 at typ ran both constraint searches with a uniform largest step of 5, 20 and 50 ps. Against 5 ps, 20 ps moved entries by up to 16.5 ps and 50 ps by up to 20.6 ps, most of them at grid points with a fast edge, where the rule keeps 20 ps. Two looser steps for the arcs were tried once on the GATE arc of ki_dicelat_1 at typ and dropped. A tenth of the output edge alone changed the internal energy at large loads by up to half, and a twentieth of a slow input ramp doubled the output transition at small loads, so the arcs keep a tenth of the faster of the input ramp and the output edge.

Against the kit and against the old searches
--------------------------------------------

tests/test_kit_constraints.py runs both constraint searches and the width search of sg13g2_dlhq_1 at typ over the kit's grid (four D slews by four GATE slews, and four GATE slews) on the project's extraction, and compares every entry with the kit's typ Liberty. The worst differences in its run on this change were 24.6 ps (setup, D rising), 37.9 ps (setup, D falling), 35.6 ps (hold, D rising), 50.7 ps (hold, D falling) and 40.8 ps (pulse width). One entry lies more than 45 ps from the kit's and is listed in the test as a miss: hold with D falling at a D slew of 0.0186 ns and a GATE slew of 2.5074 ns, 51 ps later than the kit's, which the architecture (Characterisation) traces to a 0.92 fF coupling capacitance between gate_b and gate_bb in the project's extraction.

The new entries of ki_dicelat_1 (from the run above) and of sg13g2_dlhq_1 (from the run in the window table) were compared with the old ones (the work tree of ab01389, run on the same netlists) at typ, slow and hot: 240 entries of setup, hold and width. 58 moved by more than one bisection step of the old search (2 ps at the first grid point, 7 or 19 ps at the others, 2 ps for widths).

- 36 setup entries moved later, by 5.9 to 162.5 ps. Setup is now the later of the functional boundary and the 20% push-out of D to Q, and for 35 of them the hold at the same grid point, which keeps the functional rule, moved by at most one step, so the push-out accounts for the move. The largest moves are at a fast D edge into a slow GATE edge, where sg13g2_dlhq_1 at typ went from -4.4 ps to 140.4 ps against the kit's 138.4 ps.
- 18 width entries moved to exactly one full ramp (0.8606, 2.105 and 4.179 ns at the three slower GATE slews), because pulses now reach the rail. The old widths were triangle pulses of 0.22 to 0.73 ns.
- 5 entries moved by more than one step for no change of definition, and are listed here: the hold of ki_dicelat_1 with D rising at typ (D 2.5074 ns, GATE 0.51636 ns, -7.7 ps) and at hot (D and GATE 0.51636 ns, -10.2 ps), the hold of sg13g2_dlhq_1 with D falling at typ and slow (D and GATE 0.51636 ns, -8.0 ps and -10.9 ps), and the setup of sg13g2_dlhq_1 with D falling at slow at the same point (+12.6 ps, with its hold moving too). Every one is at a grid point whose two edges are slower than 0.5 ns, where the largest step is now 50 ps instead of 20 ps, and each move is 1.1 to 1.8 steps of the old search, which is the size of error the step comparison above found.

The arcs check of ``signoff run`` passes on every drawn cell at typ, slow and hot with these tables. It found ki_dicelat_1 working a little past each setup, hold and width that it tried and disturbed short of it (setup 5% past and 30% short), so the push-out setup and the check's short trial hold together at the grid point that it chooses.

Projection for eight cells
--------------------------

The projection scales the measured job time of the three corners by the transistor count of the architecture's cell table, from ki_cel2_1 for the C-elements and from ki_dicelat_1 for the other latches and the flip-flop. The four drawn cells are measured. ki_dicelat_1 was measured in the ``make signoff`` run of commit 7b5f830, after its GATE chains and output were hardened: 100.9 s at typ, 112.8 s at slow and 96.5 s at hot, 328 to 335 runs at each corner, against 180.9 s for the three corners of its single-chain form in the run below. The run was ``make signoff`` at commit 9b152b5, whose characterisation (``python -m kilt.characterise ki_cel2_1 ki_dicelat_1 ki_isst_1 ki_mtxlat_1`` at typ, slow and hot, on the netlists that ``signoff extract`` wrote) took 171.3 s of wall time on 8 workers with nothing else running. ki_mtxlat_1 took 273.5 s at typ, 376.8 s at slow and 248.6 s at hot, 325 to 340 runs at each corner. Of the 273.5 s at typ, the two arcs took 146.0 s, the two constraint searches 105.2 s, the width search 16.4 s and leakage 6.0 s. Its schematic, with an inverter on e1 for Q, took 327.9 s, 420.6 s and 358.8 s at commit 4dfb3dc, when the arc runs allowed 0.6 ns for Q to settle. The extracted cell's arc runs allow 1.2 ns (settle_ns in its description), because an edge at D crosses four C-element columns before Q moves.

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - Scaled from
     - ngspice job time, three corners (min)
   * - ki_cel2_1
     - 8
     - measured
     - 0.7
   * - ki_isst_1
     - 12
     - measured
     - 0.9
   * - ki_cel2_2
     - 14
     - ki_cel2_1
     - 1.2
   * - ki_dicelat_1
     - 44
     - measured
     - 5.2
   * - ki_dicelat_2
     - 28
     - ki_dicelat_1
     - 3.3
   * - ki_dnulat_1
     - 50
     - ki_dicelat_1
     - 5.9
   * - ki_dicedff_1
     - 48
     - ki_dicelat_1
     - 5.6
   * - ki_mtxlat_1
     - 102
     - measured
     - 15.0
   * - Total
     -
     -
     - 37.8

38 CPU-minutes is below the 40 that the architecture allows for characterisation. The scaling leaves out the reset arcs and the recovery and removal searches of ki_dicelat_2 and the clock arcs of ki_dicedff_1, so plan:budget:latch_searches stays in signoff/pending until those cells are characterised. On a 2-core machine the 21.8 CPU-minutes of the four drawn cells would take about 11 minutes of wall time. The transistor counts of ki_dicelat_2, ki_dnulat_1 and ki_dicedff_1 are the architecture's, which count one GATE chain.

Strike benches
--------------

Each strike bench strikes every storage and control node in each hold state in its own ngspice process in pipe mode, from the DC point of the state, and alters the strike's charge before each run. A run at 100 fC and a run at twice Qcrit each last 5 ns after the strike at a largest step of 50 ps, and each of the 12 Qcrit trials lasts 0.5 ns at 10 ps. The upset charge adds 8 runs of 5 ns where 100 fC upsets the data. The processes of one bench are spread over ``nproc`` workers.

The runs below were ``python -m kilt.seu.strike CELL --netlist build/extracted/CELL.spice --corner CORNER`` for the four cells at three corners, one after another, on the 8-core machine with nothing else running, on the code of commit b192b5b.

.. list-table::
   :header-rows: 1

   * - Cell
     - Runs at typ, slow, hot
     - ngspice job time at typ, slow, hot (s)
   * - ki_cel2_1
     - 176, 176, 168
     - 7.2, 8.2, 6.9
   * - ki_isst_1
     - 176, 168, 160
     - 8.9, 9.6, 8.0
   * - ki_dicelat_1, single chain
     - 200, 200, 200
     - 16.4, 19.7, 16.4
   * - ki_dicelat_1
     - 336, 336, 336
     - 43.4, 46.8, 46.0
   * - ki_mtxlat_1
     - 672, 672, 672
     - 206.6, 220.4, 187.2

The four cells took 715.5 s of ngspice job time, 11.9 CPU-minutes, against the 15 that the architecture allows for single strikes, and ki_mtxlat_1 took 86% of it. ki_dicelat_1 with four GATE chains has twelve nodes to strike instead of six, and ``python -m kilt.seu.strike ki_dicelat_1`` took 136.2 s for its three corners at commit 7b5f830 in the same way, which brings the four cells to 799.2 s, 13.3 CPU-minutes. In a one-off comparison, the same code with largest steps of 20 ps (judged runs) and 5 ps (Qcrit runs) took 961.5 s, 16.0 CPU-minutes, and the two settings differed by at most 0.53% in any node's Qcrit and 1.07% in any upset charge, at every cell and corner. In a single process, one judged run of the matrix latch took 0.75 s at 20 ps and 0.28 s at 50 ps, because the 5 ns after a strike are mostly quiet. ``signoff run`` runs the strike benches of the four cells at three corners once, and the fault strike_polarity runs the bench of ki_dicelat_1 again at three corners, where each case costs one run.
