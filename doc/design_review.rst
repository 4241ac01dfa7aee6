Design review
=============

The table keeps the findings of the design review of the KILT architecture (R1 to R15), which was made against the requirements alone, and each finding was fixed in the architecture. Cases S1 and S2 were raised later from a reading of the architecture, and their rules will be followed by the parts of the work that build the affected benches. Findings R16 to R19 come from the review of the architecture's later changes, R20 to R23 from the review of the matrix latch and the switch-level analysis, R24 to R26 from the review of the constraint definitions and their cost, and R27 to R31 from the review of Metal3 inside a cell and of the strike benches.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Leakage read from a settled transient
     - sg13g2_dlhq_1 in hold at tt, 25 C reads 1,056 pA 20 ns after GATE falls but 254 pA at the DC operating point. Stack nodes settle through sub-threshold devices over about 1 us, so every leakage figure would be several times too high.
     - high
     - Leakage is taken at the DC operating point of each stored state, seeded with the node voltages at the end of the transient that wrote the state. A 20 us transient of the worst state is the second run.
     - kilt/characterise.py writes leakage at the operating point of each stored state. tests/test_characterise.py (test_leakage_against_long_transient) compares one state of sg13g2_dlhq_1 with a 20 us transient within 3% and shows that 20 ns after the change reads more than twice as high. The leakage cross-check of the high-impedance, SET and leakage cross-check issue extends this to every cell.
   * - R2 Static current in the textbook ISST
     - With A = 1, B = 0 and Y held at 1, the rail-side NMOS and the feedback NMOS both conduct, and tens of microamps flow for as long as the inputs disagree. The PMOS side does the same with Y at 0.
     - high
     - ki_isst_1 uses a core whose feedback devices are cut off while A and B differ. Every settled state of every cell is checked for a path from VDD to VSS, with a static-path row for each cell.
     - ki_isst_1 puts a series device gated by B between each feedback device and its stack node. The bench isst_current (kilt/settled.py) measures the supply current of the six settled states at the DC operating point, and the row isst_settled_current bounds it at 50 nA at every corner. tests/test_isst.py runs the same bench on a textbook core in tests/cases, which draws tens of microamps, and on the extracted ki_isst_1, which passes. The static-path report of the switch-level tool in the matrix latch issue will check every cell.
   * - R3 Stack nodes away from a rail
     - The ISST mid-node behind a source-follower feedback device sits near VDD - Vt (0.6 to 0.8 V at typ). A VDD/2 flip rule gives a Qcrit near zero at typ and no flip at slow, and a recovery rule of 10% from the rail fails with no strike at all.
     - high
     - Nodes are classed as storage, stack or control nodes. Storage nodes must settle within 10% of a rail. A stack node is struck only on the drains it has and judged at the gate output above it, and recovery is measured against the settled voltage of each node.
     - Partly. ki_isst_1's schematic names its nodes by class (core_b is the storage node, stack_n and stack_p the stack nodes, feed_n and feed_p the feedback nodes), and its description lists core_b alone as storage. The flip and recovery rules come with the strike and critical-charge issue, with the critical-charge row of ki_isst_1 at all three corners.
   * - R4 Strike on the internal complement of GATE
     - In hold, about 10 fC on the NMOS drain of gate_b pulls it below VDD/2 and 20 to 30 fC keeps it there for about 100 ps. Every input gate then conducts, D overwrites the storage nodes and Q flips in both hardened latches.
     - high
     - Control nodes (outputs of internal GATE, CLK and RESET_B buffers) are struck in hold with D opposite the stored value. They are reported in a column of their own.
     - The switch-level benches upset every control node in hold with D opposite the stored value and print control_unrecovered, which ki_mtxlat_1 keeps at 0 with two GATE chains (row matrix_control_recovery). ki_dicelat_1 has one GATE chain for each transmission gate, and its control upsets, each of which writes D into one storage node, stay undecided at switch level like its single storage upsets. The strike benches strike every control node in ngspice, and single_strike_upsets_ki_dicelat_1 and single_strike_upsets_ki_mtxlat_1 pass at three corners. The README's comparison gives the control nodes' least upset charge beside sg13g2_dlhq_1.
   * - R5 Late data edge in the matrix latch
     - GATE falls after the last-column output that feeds a1 has switched but before the other three have. These float and share charge with a2 to a4, Q reads correctly, and the stale nodes leak away in about 2 us at hot, after which Q can flip in standby.
     - medium
     - Setup, hold and pulse width pass only when every storage node is within 10% of its new rail at the end of the settle window after GATE falls.
     - kilt/measure.py (settled) is the pass rule of every setup, hold and pulse-width search in kilt/characterise.py. tests/test_measure.py (test_settled_one_storage_node_left_behind) has Q and three storage nodes at their new values and the fourth not, which must fail. ki_dicelat_1 is the first cell of ours characterised under the rule, and the arcs check of ``signoff run`` finds it working at each setup, hold and pulse width and disturbed 30% short of them. The rule reaches a matrix latch only when the matrix latch issue characterises one.
   * - R6 Unnamed nets in a fault copy
     - A planted layout fault leaves the inner nets of the copy unnamed after extraction, because only nets labelled in the top cell keep their names. A lookup of a1 to d4 by name would crash, and the fault entry would fail on a correct design.
     - high
     - Storage nodes are found from the structure of the netlist as gate outputs on a feedback loop of the hold state. Names only label the report.
     - Partly. kilt/switchlevel.py finds storage nodes as gate outputs on a feedback loop of the hold state and control nodes as nets set by GATE alone, and uses names only in its report. tests/test_switchlevel.py (test_renumbered_nets_give_the_same_figures) renumbers every inner net of the matrix schematic and of the extracted ki_dicelat_1 and gets the same figures. The dropped-interlock fault runs on the schematic until ki_mtxlat_1 is drawn, and then on the extracted netlist of the patched copy.
   * - R7 Adjacent triples miss a dropped interlock
     - Moving one C-element input onto the node of its other input breaks only 8 to 30 of the 560 triples in the switch-level model, and the adjacent subset can contain none of them.
     - not graded
     - TNU recovery is judged by the switch-level check over all triples. The SPICE share of adjacent triples is reported and bounded on its own row.
     - The fault matrix_dropped_interlock of signoff/kilt.toml gives b1 the input a3 twice and must fail matrix_tnu_recovery on the schematic. tests/test_matrix.py (test_every_drop_breaks_triples) runs every one of the 32 single-interlock drops through the switch-level analysis, finds 12 to 57 of the 1,140 triples broken by each, and compares each set with a C-element model of the wiring. tests/test_matrix_spice.py strikes one triple of the schematic with 100 fC in ngspice, which recovers as the switch-level analysis says.
   * - R8 Characterisation run budget
     - The grids need about 3,600 runs a corner for the eight cells and 10,700 over three corners. At 1.1 s a run this takes about 25 minutes, and CI would end near 70 minutes against the 60-minute limit.
     - high
     - Each ngspice process runs one cell at one corner and loops over the grid. Rise and fall share one transient, constraint searches take 6 steps bracketed from the neighbouring grid point, and the budget was recounted.
     - kilt/characterise.py runs one ngspice process for each arc, leakage set or constraint search of a cell and corner, loops over its grid, changing the sources in place with alter before each tran, and prints runs and seconds for each cell and corner. doc/ci_budget.rst gives the measured figures and the projection for eight cells.
   * - R9 Benches run at every corner
     - ``signoff`` runs a command bench once for each configured corner, and the corners of a row only select which results are judged. Strike benches limited to two corners cannot be configured.
     - medium
     - The budget counts the strike benches at typ, slow and hot, and their rows are judged at all three.
     - Not covered yet. The strike and critical-charge issue runs the strike benches at all three corners, and their measured times enter the run budget.
   * - R10 Cost of the polarity fault
     - With one critical-charge row for all cells, the fault re-simulates 51 nodes, two stored values and 13 runs each at every corner, about 9 minutes.
     - medium
     - Critical charge has one row for each cell, and the fault is aimed at the row of ki_dicelat_1. A 100 fC strike is tried first, so a node that does not flip costs one run.
     - The fault strike_polarity of signoff/kilt.toml reverses the strike current in kilt/seu/strike.py and fails critical_charge_found_ki_dicelat_1 alone. The bench strikes each node at 100 fC first and searches Qcrit only where that run crossed VDD/2, so under the fault each case costs one run. The ``signoff run`` of the strike issue caught it.
   * - R11 Scalar minimum pulse width
     - sg13g2_dlhq_1 needs 0.080 ns at a GATE slew of 0.0186 ns and 4.138 ns at 2.507 ns. The cell must work at the Liberty width and fail 30% below it, which one number cannot meet over a factor of 50 in width.
     - medium
     - Minimum pulse width is characterised on the four GATE or CLK slews of the kit's index.
     - kilt/characterise.py searches the pulse width at each of the kit's four GATE slews (WIDTH_SLEWS) and the Liberty writer gives it on that index. The arcs check of ``signoff run`` re-simulates the width of ki_dicelat_1 at typ, slow and hot and finds it working at the Liberty width and disturbed 30% short of it, at the grid point it chooses (0.0186 ns).
   * - R12 No KLayout cross-reference for the adjacency deck
     - ``signoff extract`` runs Magic and netgen and writes no KLayout LVS cross-reference, so the adjacency deck would fail inside the multiple-node bench.
     - medium
     - ``make adjacency`` runs the KLayout LVS of the kit on each cell before the deck. A fault that changes a layout repeats that step, and test layouts have small schematics.
     - Not covered yet. The adjacency issue covers it with the test layout that has diffusions at known spacings.
   * - R13 SG13_dev PCell parameters from Ruby
     - In a ``klayout -zz -r`` Ruby script on KLayout 0.30.8 the PCell declarations show no parameters. Parameters given by name are dropped and the PCell draws nothing, and a list arrives as bytes that the Python PCell code rejects with a TypeError.
     - high
     - The device helper passes parameters as a list in declaration order, and every macro starts with ``# encoding: utf-8``.
     - ``make layout``, which builds every cell macro this way. ki_cel2_1 passes the lvs check of ``signoff run``, which it could not if the PCells drew nothing.
   * - R14 A reversed strike returns a number
     - A bisection on sg13g2_dlhq_1 with the wrong current direction for qint_b returned 100 fC, the top of the range, as if the node were immune.
     - medium
     - A node that does not flip at 100 fC is a failure of the bench and is never reported as a Qcrit.
     - The fault strike_polarity of signoff/kilt.toml reverses the strike current in kilt/seu/strike.py and fails critical_charge_found_ki_dicelat_1 alone. The bench strikes each node at 100 fC first and searches Qcrit only where that run crossed VDD/2, so under the fault each case costs one run. The ``signoff run`` of the strike issue caught it.
   * - R15 ngspice ignores OMP_NUM_THREADS
     - A run with OMP_NUM_THREADS=1 still used two threads.
     - low
     - The project .spiceinit contains ``set num_threads=1``.
     - kilt/spice.py writes a .spiceinit with ``set num_threads=1`` into the folder of every run, and the measured run budget in doc/ci_budget.rst counts one thread for each run.
   * - S1 Qcrit measures an excursion, and recovery sees only short strikes
     - A node of sg13g2_dlhq_1 can cross VDD/2, return and keep its data, so its Qcrit is below the charge that upsets the latch, and an immune DICE node shows a similar figure. A node restored by about 100 uA has a Qcrit near 8 fC. A strike of 2 Qcrit exceeds the restoring current for about 65 ps and one of 100 fC for about 155 ps, so a latch whose error needs 100 ps to spread passes at 2 Qcrit but is upset within the strike range.
     - high
     - The least charge that changes the stored state is bisected separately and reported as none where the cell holds up to 100 fC. Single and multiple strikes are judged at 100 fC on each node as well as at 2 Qcrit.
     - Not built yet. The pending row is plan:seu:upset_charge.
   * - S2 Floating-node probe reports a floating node as driven
     - The probe applies 1 nA for 100 ns (0.1 fC) and takes a node that moves less than 50 mV as driven, so any floating node above 2 fF passes. A floating matrix node of about 5 fF moves only about 20 mV.
     - medium
     - The probe applies 100 nA for 100 ns, which takes a floating 5 fF node to the other rail but moves a driven node by only a few millivolts. The tests contain a known floating node that must be reported as floating.
     - Not built yet. The pending row is plan:seu:float_probe.
   * - R16 A locked row in a file of its own binds nothing
     - ``signoff lock`` requires only the limits file of the configuration's own name to be included, so a locked copy that was never included passed the lock and a release, and a row without a ``cell`` key was met by a bench of that name on any cell.
     - high
     - Every row goes into signoff/kilt.limits.toml, with ``cell`` where one cell's bench must meet it, and stands pending under kilt:spec:ROW until its part exists.
     - signoff/kilt.limits.toml holds isst_settled_current with ``cell = "ki_isst_1"``. It stood in signoff/pending as kilt:spec:isst_settled_current until ki_isst_1 and its bench existed, and the lock check of ``signoff run`` compares the file with the lock.
   * - R17 Strike budget below the plan's own count
     - The Qcrit runs alone came to about 4,000 over three corners, and the upset-charge bisection and the second recovery run added more. The matrix latch alone came near 66 CPU-minutes.
     - high
     - The upset charge is searched only for nodes that a 100 fC strike upsets, in 8 steps from Qcrit, and the strike line of the budget is an underestimate until the strike issue measures it.
     - doc/ci_budget.rst (Strike benches) gives the runs and the ngspice job time of every strike bench at each corner: 11.9 CPU-minutes for the four cells at three corners, against the 15 allowed for single strikes. The upset charge is searched only where 100 fC upsets the data, in 8 steps from Qcrit (kilt/seu/strike.py, search).
   * - R18 Long quiet phases cost as much as switching
     - ngspice's largest step defaults to the print step, so a 30 ns run of sg13g2_dlhq_1 took 1.27 s at a 10 ps step and 0.18 s with a 200 ps largest step.
     - medium
     - Every quiet phase has an explicit largest step, and the edges that ``signoff`` re-simulates must still agree within 5% or 2 ps.
     - kilt/characterise.py gives every arc run a largest step of a tenth of the faster of the input ramp and the output edge, every constraint run 20 ps and the leakage transients 0.1 ns and 20 ns (with gear integration). The arcs check of ``signoff run`` passes on ki_cel2_1. doc/ci_budget.rst measures what the 20 ps constraint step costs.
   * - R19 A bench that stops with an error voids its row
     - ``signoff`` counts a fault as caught only when an item goes from pass to fail. A bench that exits with an error gives no value, and a fault whose build fails counts as not caught.
     - medium
     - Benches print counts and exit with an error only when ngspice fails, and the swap fault's build is ``make layout`` alone.
     - isst_current exits with an error only when ngspice fails or its output cannot be read, including a state that settles on the other stored value, which tests/test_isst.py covers. The strike benches print a node with no crossing at 100 fC as a count (no_crossing) and exit with an error only when ngspice fails or the node list is short, and tests/test_strike.py (test_crossing_just_inside_and_just_past_the_largest_charge) has a node that needs 101 fC reported as not crossing rather than stopping. The swap fault's build is ``make layout`` alone.
   * - R20 Switch-level rule that could not restore a Schmitt trigger
     - With b4 of the matrix holding 1 and upset to 0, the rail-side PMOS pair and the feedback PMOS all conduct. A rule of "both rails means unknown" left b4 unknown for good, so a wiring that recovers in a C-element model showed 848 unrecovered upsets and transparent writes that never completed.
     - high
     - Paths have two strengths (a PMOS to VSS, an NMOS to VDD and a keeper are weak). A node is unknown only at equal strength, settled states are seeded from logic values, and an equal-strength fight is counted as undecided and unrecovered.
     - kilt/switchlevel.py. tests/test_switchlevel.py (test_schmitt_trigger_output_restored) upsets the output of the matrix's ISST core in every settled state and finds it restored, and test_dice_single_upsets_undecided finds every single upset of ki_dicelat_1 undecided. The bench switch_ki_mtxlat_1 finds 0 unrecovered upsets on the schematic.
   * - R21 CI bound not derived from the requirement
     - The plan bounded ngspice time at 150 CPU-minutes, which is 75 minutes of ngspice alone on 2 cores, and its own lines for characterisation and strikes were above that.
     - high
     - 100 CPU-minutes of ngspice for the whole run, split into allowances that add up to it. The cost per run shrinks, never the checks.
     - Not covered yet. The latch-search issue measures the characterisation time against the allowance in doc/ci_budget.rst.
   * - R22 One strike on both GATE chains
     - Two chain inverters drawn side by side put the NMOS drains of gate_b1 and gate_b2 about 0.8 um apart, and a pair strike on them writes D into a1 to a4.
     - high
     - Control nodes go into the adjacency deck, the pair strikes and the switch-level pair upsets, and the two chains are drawn more than the adjacency radius apart.
     - Partly. The switch-level bench upsets every pair of control nodes and every control node with a storage node. tests/test_switchlevel.py (test_matrix_both_chains_struck_together) finds each chain recovered alone and gate_b1 with gate_b2 unrecovered. In the layout of ki_mtxlat_1 the first chain stands at columns 2 to 8 and the second at columns 26 to 32 of the macro's grid (0.255 um a column), with both transmission-gate pairs and the D inverter between them. The nearest drains of the two chains, gate_bb1 at column 8 and gate_b2 at column 26, are 4.29 um apart edge to edge (from 2.59 um to 6.88 um), so every pair of their sensitive drains lies beyond the 1.5 um radius. The adjacency deck that measures it on the built GDS is not written yet. ki_dicelat_1 has four chains, and the drains of any two of them lie at least 2.76 um apart in its macro (the chains of x2 and x4, at columns 50 and 62).
   * - R23 Static current of the six-transistor ISST in reachable hold states
     - A late GATE edge leaves hold states in which the ISST inputs disagree, and the textbook core then draws 49 to 85 uA until floating nodes leak away.
     - low
     - The matrix uses the cut-off core of ki_isst_1, and the static-path check covers the hold states reachable from a mixed first column.
     - The bench settles every part of every hold state from every level of its storage nodes, which includes every state a mixed first column reaches. tests/test_switchlevel.py (test_matrix_hold_states_with_textbook_isst) finds static paths through the ISST of a copy of the matrix schematic with the textbook core, and none with the committed core.
   * - R24 A shorter settle window alone does not fit the characterisation allowance
     - A constraint trial of ki_dicelat_1 lasted 27.1 ns on average (4.3 ns of lead, 2.8 ns of edges, 20 ns of settling), and every round of a search started its own ngspice process. A 2 ns window alone cuts a trial only to 9.1 ns, against the seven times that the projection for eight cells needs.
     - high
     - Each trial starts 0.3 ns before its first edge from the DC point of the transparent latch, setup and hold of one D edge share one search by classing each run as captured, mixed or kept, and each search runs in one ngspice process kept open in pipe mode, changing its sources in place. The window is sized to the cell, and the largest step of a run with two slow edges is 50 ps.
     - kilt/characterise.py (constraint_job, width_job). doc/ci_budget.rst gives the job time of every cell at every corner for the old and the new searches, measured on one machine, and the new projection for eight cells. tests/test_measure.py covers the shared search (test_boundaries_of_one_search and the cases beside it).
   * - R25 A pulse-width floor of one full ramp broke the bisection
     - The width search widened its bracket downward when both ends passed, and the pulse builder cut a short pulse to a triangle, so ki_dicelat_1 got triangle widths below a full ramp at the two slower slews, and one bracket raised an error.
     - high
     - One trial at a full ramp for each stored value, which is the result when both pass, and otherwise a bisection upward from it that never goes below it. The pulse builder refuses a width shorter than its ramps.
     - kilt/characterise.py (upward, pulse). tests/test_measure.py (test_pulse_shorter_than_its_ramps, test_width_at_the_floor, test_width_above_the_floor). tests/test_kit_constraints.py finds the widths of sg13g2_dlhq_1 within 41 ps of the kit's at all four GATE slews.
   * - R26 A D to Q push-out never binds for a flip-flop
     - For a flip-flop, Q minus D is the separation plus the clock to Q delay, so with the reference taken with D 3 ns ahead every trial with less than 3 ns of separation passes a 20% bound, and setup falls back to the functional rule.
     - medium
     - Clocked cells measure the push-out on the clock to Q delay, and latches keep D to Q.
     - Partly. kilt/characterise.py takes the push-out from the edge of the pin that pushout_pin names, which is D for a latch and the clock for any other sequential kind. No flip-flop is built yet, so the clock branch has not run.
   * - R27 A Q glitch counted as holding
     - A 100 fC strike on a1 or e1 of the matrix latch, or on x2 of the DICE latch, moves Q past VDD/2 for a few hundred picoseconds while the cell keeps its data, and a rule that judges Q only 5 ns later counts the case as held.
     - high
     - A case holds only if Q never crosses VDD/2. Each hardened latch drives Q from an inverting C-element on two like-valued storage nodes that no single strike on a storage or control node moves together (e1 and e3, x2 and x4).
     - ki_mtxlat_1 drives Q from a C-element on e1 and e3. ``python -m kilt.latchsim`` strikes a1 and e1 alone with 100 fC on the schematic at typ, and tests/test_matrix_spice.py (test_matrix_single_strike_keeps_q) requires Q never to cross VDD/2 there. The strike benches judge every single strike by the rule (kilt/seu/strike.py, judge), tests/test_strike.py (test_q_that_crosses_and_returns_is_not_held) has a Q that crosses and returns beside one that stays, and single_strike_upsets_ki_mtxlat_1 passes at three corners on the extracted netlist. ki_dicelat_1 drives Q from a C-element on x2 and x4, and single_strike_upsets_ki_dicelat_1 passes at three corners.
   * - R28 A strike bench that finds no node passes its rows
     - A node finder that returns a short or empty list makes the strike bench print zero misses.
     - medium
     - The bench prints nodes_struck and stops with an error when it finds fewer storage or control nodes than the cell's description lists.
     - The bench prints nodes_struck and stops with an error when it finds fewer storage or control nodes than the description lists (kilt/seu/strike.py, Bench). tests/test_strike.py (test_fewer_nodes_than_the_description, test_netlist_without_storage) covers a description with one control node and one storage node too many and a netlist with no storage node.
   * - R29 No source for each node's Qcrit in the multiple-node strikes
     - The pairs and triples strike at twice each node's Qcrit, which only the single-strike bench finds, and benches run in no stated order.
     - medium
     - The pairs and triples are part of the same bench, which finds each Qcrit once.
     - Partly. The strike bench writes each node's Qcrit and upset charge for every hold state to strikes.json in its run folder, for the pairs and triples to reuse. The multiple-node strikes are not written.
   * - R30 The adjacency deck measured storage nodes only
     - A pair strike on the two GATE chains (finding R22) would never be struck, and a control node's sensitive drains do not follow the stored value.
     - low
     - Control nodes are in the deck, with sensitive drains from their own hold level, and a test layout with two chain inverters 0.8 um apart must come out adjacent.
     - Not covered yet. The adjacency deck is not written.
   * - R31 The pin rule claimed a coverage it does not give
     - The flow's tracks fall on seven x and eight y offsets of a placed cell, and a 0.52 um square pin holds an on-track Via1 at about 43% of placements, not all.
     - low
     - No coverage is claimed, and the routed check judges pin access.
     - doc/row.rst (Pins) says what the LEF generator's rule gives on the cell's own grid and that it is not the flow's. The routed block places and routes four ki_mtxlat_1, whose pins are near the ends of a 46.56 um cell with Metal1 to Metal3 obstructed over its interior, and the routed check of ``signoff run`` passes on it.
