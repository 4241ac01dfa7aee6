# KILT

KILT (Keeper-Interlocked Latch Trials) is a library of upset-hardened storage cells for the IHP SG13G2 process and the study that compares them. Every cell is a real row cell that abuts the kit's sg13g2_stdcell in 3.78 um rows on the 0.48 um CoreSite. It is drawn by a KLayout Ruby macro from the kit's SG13_dev PCells, extracted, characterised from its own extracted netlist and signed off. The same benches then measure what each hardening scheme costs in standby leakage, area and delay, and what it buys against node strikes, beside the kit's sg13g2_dlhq_1.

## Cells

| Cell | Function | Pins | Transistors | Width | State |
|---|---|---|---|---|---|
| ki_cel2_1 | Two-input C-element, Y takes the common value when A and B agree and holds otherwise | A B Y | 8 | 3.36 um (7 sites) | drawn, LVS and DRC clean, LEF, Liberty at typ, slow and hot, Verilog with specify, in the block |
| ki_isst_1 | Input-split Schmitt trigger with the function of ki_cel2_1 and hysteresis, used as C-element, SET filter and delay element | A B Y | 12 | 5.28 um (11 sites) | as ki_cel2_1 |
| ki_dicelat_1 | DICE latch with one GATE chain for each transmission gate, transparent while GATE is high, Q not inverted, a drop-in for sg13g2_dlhq_1 | D GATE Q | 44 | 21.12 um (44 sites) | as ki_cel2_1, with latch arcs, setup, hold and pulse width |
| ki_mtxlat_1 | 4x4 matrix latch of fifteen interlocked C-elements and one ISST, transparent while GATE is high, Q not inverted | D GATE Q | 102 | 40.80 um (85 sites) | as ki_dicelat_1, with Metal3 inside the cell |

The rest of the set (ki_dicelat_2, ki_dnulat_1, ki_dicedff_1 and ki_cel2_2) is not built yet and stands in signoff/pending.

ki_cel2_1 holds its state statically. Series input stacks drive the state node (state_b), a weak keeper (W = 0.15 um, L = 0.5 um) holds it while A and B differ, and an output inverter isolates it from the routed load. The spec rows keeper_pull_down and keeper_pull_up of signoff/kilt.toml hold the input stack against the keeper at full strength (bench cells/ki_cel2_1/keeper.sp, with Y forced opposite the new state). The state node must end within 20% of VDD of its new rail at typ, slow and hot, each at -40 C and 125 C and at 1.08 V and 1.32 V. The fast and skewed process corners (ff, fs, sf) are not locked corners, so the keeper is not checked there, and that gap stands in signoff/pending. The row conventions are in doc/row.rst.

ki_isst_1 splits each stack of a Schmitt-trigger inverter between A and B, so its core output (core_b) switches only when both inputs agree, and the feedback devices from core_b to the stack nodes (stack_n, stack_p) give it hysteresis. The textbook core draws tens of microamps in two of its hold states, where the rail-side device and the feedback device of one stack both conduct. Each feedback device of ki_isst_1 therefore reaches its stack node through a series device gated by B, which is off in exactly those states. The nodes between them (feed_n, feed_p) are stack nodes that can sit near VDD - Vt. A keeper and an output inverter as in ki_cel2_1 hold core_b while A and B differ and make Y non-inverting. The bench isst_current (kilt/settled.py) seeds each of the six settled states, checks that it holds and prints the largest supply current at the DC operating point, which the row isst_settled_current bounds at 50 nA. The rows isst_keeper_pull_down and isst_keeper_pull_up hold the core against the keeper as the keeper rows of ki_cel2_1 do.

The bench isst_hysteresis sweeps A and B together up and then down at the DC operating point and prints both switching thresholds (Y crossing VDD/2) and their difference. It bounds nothing. At slow the downward sweep's first point converges only through ngspice's transient fallback, which `signoff` notes. The figures below were printed by `signoff run signoff/kilt.toml` on the extracted netlist at commit 567dbbd.

| Corner | Rising threshold (V) | Falling threshold (V) | Hysteresis (mV) |
|---|---|---|---|
| typ | 0.695 | 0.371 | 324.0 |
| slow | 0.633 | 0.339 | 293.8 |
| hot | 0.670 | 0.456 | 214.8 |

ki_dicelat_1 stores D on four nodes. x1 and x3 hold D and x2 and x4 its complement, and each node is driven by a PMOS gated from the node before it and an NMOS gated from the node after it, so a single upset node is restored by the two nodes it does not drive. While GATE is high, four transmission gates write the buffered D (d_bb) into x1 and x3 and its complement (d_b) into x2 and x4. So in hold with D equal to the stored value, a strike that drives d_bb or d_b past a rail opens the two gates it feeds and writes two storage nodes at once. Such a 100 fC strike upsets the latch at -40 C and at 1.08 V and 25 C. Each transmission gate has a GATE chain of its own (gate_bK from GATE and gate_bbK from gate_bK for the gate of xK), so a strike on one chain opens one gate and writes D into one storage node at most, which the other three restore. Q is an inverting C-element on x2 and x4, without a keeper, because its inputs agree in every settled state and no single strike on a storage or control node moves both. Its two stacks of 0.64 um and 1.12 um devices keep the drive of the inverter on x2 that it replaced. The core devices are 0.30 um wide, the D buffers 0.64 um (NMOS) and 1.12 um (PMOS), the transmission gates 0.64 um and the chain inverters 0.42 um and 0.64 um. The writers are that much wider than the core because with weaker ones the operating point in transparent mode can keep the old value against the transmission gates. The setup, hold and pulse-width searches judge Q and all four storage nodes at the end of each run.

The layout is one row of 21.12 um (44 sites) on the column grid of doc/row.rst, drawn by cells/ki_dicelat_1/ki_dicelat_1.rb, with its nets on Metal2 and Metal3 routed by layout/tracks.rb:

| Columns | Block |
|---|---|
| 0 to 8 | GATE pin and the chain of x1 (gate_b1, gate_bb1) |
| 10 to 16 | D pin, D inverter (d_b) and second inverter (d_bb) |
| 18 to 22 | transmission gates of x1 and x3 on d_bb |
| 24 to 30 | chain of x3 |
| 32 to 42 | DICE core, two pairs of gate columns on shared rails |
| 44 to 50 | chain of x2 |
| 54 to 58 | transmission gates of x2 and x4 on d_b |
| 62 to 68 | chain of x4 |
| 70 to 80 | Q C-element |

A transmission gate has different nets on its NMOS and PMOS gates, so each of its gate columns is split: the NMOS gate is contacted in the gap and the PMOS gate above the diffusion. In the core each gate column drives the NMOS of one node and the PMOS of the node two along, so the drain column beside it carries one net on the NMOS and another on the PMOS. The drains of two chains lie at least 2.76 um apart edge to edge (from the macro's columns: the chains of x2 and x4 at columns 50 and 62), beyond the 1.5 um adjacency radius for every pair of chains, because the switch-level analysis leaves every pair of control upsets unrecovered or undecided.

The fault dice_d_gate_swap of signoff/kilt.toml exchanges D and GATE in the schematic and the layout of a copy, so LVS still matches, and the logic check must then fail. Its build is `make layout` alone, because a characterisation of the swapped latch would fail and count as no catch.

ki_mtxlat_1 stores D in a matrix of four columns. While GATE is high, four input transmission gates write the inverted D (d_b) into the first-column nodes a1 to a4. Columns b, c, d and e are two-input C-elements, each taking two different nodes of the column before and each node feeding two devices of the next, and every column inverts. While GATE is low, four feedback transmission gates join each last-column output e1 to e4 to a1 to a4, so every node is held by the two nodes that feed it and a node whose inputs disagree keeps its charge until they agree again. b4 is the cut-off core of ki_isst_1, without its keeper and output inverter, and every last-column device has an input in its fan-out, so a short pulse at D that reaches the fast C-elements is stopped at the last column. Q is an inverting C-element on e1 and e3, ahead of their feedback gates, so Q follows D only through the matrix. e1 and e3 hold the same value and no single strike moves both, so a strike on e1, or on a1, which the feedback gate joins to e1 in hold, moves one input of the C-element and Q stays on its load. The C-element has no keeper, because its inputs agree in every settled state. GATE is buffered in two separate chains, gate_b1 and gate_bb1 for the gates of a1 and a2 and gate_b2 and gate_bb2 for those of a3 and a4, so a strike on one chain writes D into two first-column nodes at most. The C-elements, transmission gates and chain inverters are 0.42 um (NMOS) and 0.64 um (PMOS) wide, the feedback devices of the ISST core 0.30 um, and the D inverter 0.64 um and 1.12 um. The Q C-element has two stacks of 0.64 um and 1.12 um devices in parallel, so each stack is as strong as one inverter of that size and Q keeps the drive of the inverter it replaced.

The wiring of the matrix block of the schematic is written by `python -m kilt.matrix --seed 1 --limit 100000 --write cells/ki_mtxlat_1/ki_mtxlat_1.spice`, which draws wirings until one meets the constraints of the plan (the first draw of seed 1 did). The search judges recovery on a C-element model in which each last-column output and the first-column node it feeds are one node, and the switch-level analysis below then judges the transistor netlist. The schematic was run in ngspice by `python -m kilt.latchsim` at commit 50b9c18. It has 102 transistors, Q followed D at typ, slow and hot with 0.0234 pF on Q, and in hold every storage node settled within 10% of VDD of its rail with D moved to the other level. These are schematic figures without parasitics. The Q C-element added 57 ps (typ) to the 0.637 ns rise of the Q inverter that it replaced.

| Corner | D to Q rise (ns) | D to Q fall (ns) |
|---|---|---|
| typ | 0.694 | 0.701 |
| slow | 1.087 | 1.089 |
| hot | 0.717 | 0.726 |

The same run strikes a1, b2 and c3 of the matrix together with 100 fC each in hold, a1 alone and e1 alone, and x1 and x3 of ki_dicelat_1, on the schematics at typ. The strike is a double-exponential current (5 ps and 50 ps) whose integral ngspice gives as 100.2 fC. Every verdict agrees with the switch-level analysis. Q of the matrix never crossed VDD/2, and it moved by 82 mV at most (e1 struck, holding 1).

| Strike | Stored value | ngspice | Largest Q excursion (mV) | Switch level |
|---|---|---|---|---|
| ki_mtxlat_1 a1, b2, c3 | 0 | every node back within 10% of VDD 0.57 ns after the strike | 52 | recovered |
| ki_mtxlat_1 a1, b2, c3 | 1 | every node back 0.47 ns after the strike | 67 | recovered |
| ki_mtxlat_1 a1 | 0 | every node back 0.67 ns after the strike | 53 | recovered |
| ki_mtxlat_1 a1 | 1 | every node back 0.53 ns after the strike | 68 | recovered |
| ki_mtxlat_1 e1 | 0 | every node back 0.67 ns after the strike | 60 | recovered |
| ki_mtxlat_1 e1 | 1 | every node back 0.55 ns after the strike | 82 | recovered |
| ki_dicelat_1 x1, x3 | 0 | all four storage nodes and Q flipped | 1,200 | unrecovered |
| ki_dicelat_1 x1, x3 | 1 | all four storage nodes and Q flipped | 1,200 | unrecovered |

The fault matrix_dropped_interlock gives the C-element that drives b1 the input a3 twice, in the schematic and the layout macro of a copy, so the interlock from a1 is dropped and LVS still matches. Its build is `make layout`, and the row matrix_tnu_recovery must then fail on the copy's extracted netlist, whose inner nets carry no names.

### Layout of ki_mtxlat_1

The cell is one row high, 40.80 um (85 sites) wide, and is drawn by cells/ki_mtxlat_1/ki_mtxlat_1.rb on the column grid of doc/row.rst (Column grid). Its blocks stand in the order that `python -m kilt.matrix --separation cells/ki_mtxlat_1/ki_mtxlat_1.spice` prints for the row with the input blocks first and the Q C-element last (row crossing 9):

| Columns | Block |
|---|---|
| 0 to 8 | GATE pin, first GATE chain (gate_b1, gate_bb1) |
| 10 to 12 | D pin and D inverter (d_b) |
| 14 to 24 | transmission gates of a1 and a2 |
| 26 to 32 | second GATE chain (gate_b2, gate_bb2) |
| 34 to 44 | transmission gates of a3 and a4 |
| 46 to 60 | ISST (b4) |
| 64 to 145 | C-elements b3, b2, b1, c4, c2, c3, c1, e4, e2, d4, e3, e1, d3, d2 in mirrored pairs on a shared rail, then d1 |
| 147 to 157 | Q C-element |

Each transmission-gate pair has the NMOS of its feedback gate and the PMOS of its input gate on one poly column (gate_b), and the other two on the next (gate_bb), so both gate nets cross the gap on poly and are contacted above the PMOS. d_b and the last-column output then change sides between the NMOS and the PMOS, and the router joins the halves. In a C-element the input next to the rail is contacted in the gap and the one next to the output above the PMOS. The ISST needs two diffusions for the three devices on stack_n, joined by the router, and its feedback pair ends on a region that is VDD for the NMOS and VSS for the PMOS, so each of those regions runs on to a strap of its own. The Q C-element has its two stacks on either side of a widened output region, the inner inputs (e3) joined in poly under the output strip.

Metal2 and Metal3 carry the cell's own nets on seven tracks between y = 0.43 um and y = 3.35 um, clear of the power grid's via pads on the rails, and every Metal2 and Metal3 shape is an obstruction in the LEF. layout/tracks.rb routes them. One empty column after each C-element pair and two after the ISST give the router room. In one-off runs of the macro and of its dropped-interlock fault, with two columns after the ISST and none after the pairs (39.36 um, 82 sites) the nets took 93 s and 101 s to part, against 34 s each with the column, and with no empty column at all they still shared nodes after 200 rounds.

The pins are near the ends. GATE is a 0.475 by 2.98 um Metal1 bar at the left end, reached on a poly run under the first chain's gate_b1 strip, and the router takes GATE from that gate's contact above the PMOS, so no via lands on the pin's Metal1. D is a 0.37 by 0.58 um box over the D inverter's rail column, on a poly run from its gate. Q is the widened output region's Metal1 at the right end, 0.67 by 0.64 um over the NMOS and 0.67 by 1.12 um over the PMOS, joined across the gap by a 0.16 um strip. No Metal2 or Metal3 of the cell lies over GATE, D or the two Q bars. The e1 net crosses the Q strip in the gap on its way to the outer gate of the second stack, so the strip has cell wiring above it. The routed block places four of these cells and the routed check of `signoff run` judges that the router reaches all three pins.

The nearest drains of the two GATE chains, gate_bb1 at column 8 and gate_b2 at column 26, are 4.29 um apart edge to edge (finding R22 asks for more than 1.5 um).

### Beside sg13g2_dlhq_1

Delays are at 0.0966 ns input slew and 0.0234 pF, and setup and hold at 0.0186 ns on D and GATE. Leakage is the power from every source at the DC operating point, as a mean over the stored states and as the worst state. The columns come from these runs:

- ki_mtxlat_1, from lib/ at commit 9b152b5, and ki_dicelat_1, from lib/ at commit 7b5f830, characterised on the netlists that `signoff extract` wrote for their layouts. The schematic row of ki_mtxlat_1 gives D to Q on its schematic without parasitics, from the run of `python -m kilt.latchsim` at commit 50b9c18 (typ), so the two rows show what the layout's wiring added.
- ki_dicelat_1 as first drawn, with one GATE chain for its four transmission gates and an inverter on x2 for Q, from lib/ at commit 2796778 and the strike benches at commit b192b5b. Its schematic is kept as tests/cases/ki_dicelat_1_single_chain.spice.
- sg13g2_dlhq_1 at typ, from the kit's own typ Liberty (sg13g2_stdcell_typ_1p20V_25C). The kit has no Liberty at 1.20 V and 125 C, so the hot leakage of sg13g2_dlhq_1 comes from `python -m kilt.characterise sg13g2_dlhq_1 --corner hot --corner typ --descriptions tests/cases --no-area`, run once on its extracted netlist. That run gave 334.2 pW mean and 383.0 pW worst at typ, against the kit's 368.5 pW and 417.2 pW.
- The triplicated bit is three sg13g2_dlhq_1 on one D and GATE with the voter that the flow's synthesis made for block/kilt_block.v: two sg13g2_nor2_1 and one sg13g2_a21oi_1. Its figures come from `python -m kilt.triplicated` on the kit's typ Liberty at commit 4dfb3dc. That command interpolates each arc's table at the slew and pin load it sees, without wire, and takes the latest arc into each voter cell. Setup and hold are those of each sg13g2_dlhq_1. Its hot leakage is left open, because the kit has no hot Liberty for the voter cells; three sg13g2_dlhq_1 alone give 39,492 pW and 48,189 pW there.
- The switch-level and strike rows come from the tables of their sections. Those benches analyse one cell, so they were not run on the triplicated bit, whose voter would mask the upset of one copy.

| Figure | ki_mtxlat_1 | ki_dicelat_1 | ki_dicelat_1, single chain | sg13g2_dlhq_1 | Triplicated bit |
|---|---|---|---|---|---|
| Transistors | 102 | 44 | 26 | 18 | 54 and the voter |
| Area (um2) | 154.22 | 79.83 | 47.17 | 30.84 | 116.12 |
| D to Q, rise and fall (ns) | 1.098, 1.135 | 0.364, 0.556 | 0.271, 0.430 | 0.277, 0.246 | 0.462, 0.366 |
| D to Q on the schematic, rise and fall (ns) | 0.694, 0.701 | | | | |
| GATE to Q, rise and fall (ns) | 1.154, 1.166 | 0.328, 0.353 | 0.246, 0.274 | 0.251, 0.252 | 0.436, 0.371 |
| Setup, D rising and falling (ns) | 0.381, 0.453 | 0.145, 0.332 | 0.086, 0.248 | 0.103, 0.046 | 0.103, 0.046 |
| Hold, D rising and falling (ns) | -0.363, -0.432 | -0.133, -0.312 | -0.076, -0.232 | -0.095, -0.037 | -0.095, -0.037 |
| Leakage at typ, mean and worst state (pW) | 818.3, 961.7 | 612.9, 740.9 | 423.3, 557.9 | 368.5, 417.2 | 1,353.9, 1,497.0 |
| Leakage at hot, mean and worst state (pW) | 22,059, 30,694 | 24,482, 33,574 | 18,820, 28,172 | 13,164, 16,063 | not measured |
| Strikes at typ: least Qcrit and least upset charge (fC) | 8.42, none up to 100 | 9.03, none up to 100 | 7.79, 28.92 | 7.32, 9.13 | not run |
| Strikes at typ: least upset charge of a control node (fC) | none up to 100 | none up to 100 | 28.92 (gate_b) | 24.0 (gate_b) | not run |
| Strikes at typ: single strikes not held, longest time of Q past VDD/2 (ps) | 0, 0 | 0, 0 | 15, 4,933 | 14, 4,984 | not run |
| Switch level: unrecovered storage upsets (single, double, triple) | 0 (0, 0, 0) | 28 (8, 12, 8) | 28 (8, 12, 8) | 6 (4, 2, 0) | not run |
| Switch level: control upsets and control pairs unrecovered | 0 and 5 | 12 and 118, all undecided or unrecovered | 4 and 18 | 3 and 10 | not run |

tests/test_triplicated.py checks `python -m kilt.triplicated` against a hand calculation on a small Liberty file with linear tables, with the slower arc on either voter input. It also finds the kit's cell_leakage_power of sg13g2_dlhq_1 to be the mean of its states.

Hardening the DICE latch's GATE buffering and output took it from 26 to 44 transistors and from 47.17 to 79.83 um2. D to Q grew by 0.09 ns (rise) and 0.13 ns (fall), setup by 0.06 and 0.08 ns, the mean leakage by 45% at typ and 30% at hot, and every single strike on a storage or control node now holds at typ, slow and hot: the least upset charge of a control node went from 28.9 fC to none up to 100 fC, and Q no longer crosses VDD/2 after a strike on x1, x2 or x3 (up to 0.30 ns before). The matrix latch is 1.9 times the area of the hardened DICE latch and 1.3 times that of the triplicated bit. It leaks a third more than the DICE latch at typ and a tenth less at hot, and it is 0.6 to 0.8 ns slower from D and GATE. The layout's wiring made D to Q 0.40 ns (58%) slower than on the schematic. A one-off transient of the extracted netlist at typ, with D rising, saw each column take 0.15 to 0.2 ns, so the time is spread over every stage of the path. Each plain C-element (0.42 um and 0.64 um devices in series) drives two gates and 1.9 to 17.7 fF of extracted wiring, the most on e1 and e3, which run back to their feedback gates at the left end and on to the Q C-element at the right. Its setup and hold meet at one boundary, 0.38 ns (D rising) and 0.45 ns (D falling) before GATE falls. The triplicated bit leaks more than either at typ, mostly in its three latches (the voter adds 248 pW on average). It masks the upset of one copy but does not restore it.

## Characterisation

kilt/characterise.py simulates the netlist that `signoff extract` writes, with the models and options that `signoff` loads, and writes one record for each cell and corner. lib/kilt_CORNER.lib is written from these records by kilt/liberty.py, and verilog/CELL.v adds a specify block to the behaviour in cells/CELL/CELL.v, with the typ Liberty entry at 0.0966 ns input slew and 0.0234 pF load for each path. Each behaviour instantiates a primitive of verilog/kilt_udp.v (kilt_latch or kilt_celement), written by hand and shared by the models as the kit's models share sg13g2_udp.v, so a simulator reads that file beside them. Each cell has a description (cells/CELL/CELL.toml) that gives its kind, its pins and its storage nodes.

| Figure | Method | Grid |
|---|---|---|
| Delay and slew | straight-ramp input, 50% delay and 20% to 80% slew, rise and fall in one transient | the kit's 7 slews by 7 loads |
| Internal energy | supply energy of each edge, less leakage and, on a rising output, the load's CV2 | as delay |
| Pin capacitance | charge drawn from the input source over a full swing | at 0.0966 ns and 0.0234 pF |
| Leakage | power from every source at the DC operating point of each stable state, seeded with the node voltages at the end of the transient that wrote it | every stable state |
| Setup and hold | one search for each D edge, classing each run as captured, mixed or kept, 10 halvings at the first grid point and 6 in a bracket from the neighbouring one | 3 by 3 slews (0.0186, 0.51636, 2.5074 ns) |
| Minimum pulse width | one run at a full GATE ramp (slew / 0.6) for each stored value, and where one fails, 6 halvings upward from it | the kit's 4 GATE slews |

The constraints follow the definitions of the kit's tables for sg13g2_dlhq_1. A run captures D when Q and every storage node end within 10% of VDD of the new rails and the D to Q delay is at most 20% longer than with D far ahead, keeps the old value when they all end at the old rails and Q never moved by half its swing on the way, and is mixed otherwise. The arcs check of `signoff` fails a hold at which Q glitches that far. Under the earlier rule, which judged only the final levels, it found Q of ki_mtxlat_1 moving by 53% to 69% of its swing at the hold with D falling at a 0.516 ns slew, at each corner, although the latch then kept its value. Setup is the latest separation that captures and hold the earliest that keeps, so setup is the later of the functional boundary and the 20% push-out, and hold is functional. The delay with D far ahead is measured at each D slew in the same ngspice session, because the arc tables use other loads. A latch's push-out is taken on D to Q; a clocked cell's would be taken on its clock to Q, since its Q minus D is the separation plus the clock delay. Pulses always reach the rail, so no width is shorter than one ramp, and the pulse builder refuses one that is.

Every constraint and width run starts 0.3 ns before its first edge from the DC point of the transparent latch and ends a settle window after its last edge. The window is three times the slowest settling of Q and the storage nodes after a D edge, measured on the cell at the start of each search, and never less than 2 ns. The largest time step is a tenth of the faster edge of the run, between 20 and 50 ps. An arc run allows Q 0.6 ns plus 16 ns for each pF of load to finish each edge at typ, and 1.6 times that at the other corners, and a cell's description can raise the 0.6 ns (settle_ns, 1.2 ns for ki_mtxlat_1). A C-element's arcs carry a `when` on the other input, with rise and fall in separate timing groups, because Y rises only with the other input high and falls only with it low. Leakage agrees with a 20 us transient of the same state, and a transient read 20 ns after the change is several times too high (tests/test_characterise.py on sg13g2_dlhq_1). The unit tests run the latch path at one grid point on sg13g2_dlhq_1 and on ki_dicelat_1, against the kit's typ Liberty and the committed Liberty, and tests/test_kit_constraints.py runs the searches of sg13g2_dlhq_1 over the kit's whole constraint and width grid against the kit's typ Liberty.

Each arc or set of leakage states is one ngspice process that loops over its points, changing the sources and the load in place with `alter` before each `tran`. Each constraint search (both D edges of a cell at one corner run as two) and each width search keeps one ngspice process open in pipe mode and decides its next run from the last one, so no round starts a process or reads the circuit again. Every process has its own folder under build/char/runs with a .spiceinit that sets one thread. The processes are spread over `nproc` workers, and the run counts and times are in doc/ci_budget.rst.

## Switch-level analysis

kilt/switchlevel.py reads a transistor netlist (the schematic, or the netlist that `signoff extract` writes) and models each device as a switch. Nets joined by conducting devices share their paths to the rails and inputs. A path is weak when it passes a PMOS toward VSS, an NMOS toward VDD or any device longer than 0.13 um (a keeper), and strong otherwise. A net takes the level of its stronger paths, is unknown where paths of equal strength reach both levels and keeps its charge where none reaches a rail, and floating nets joined to each other share their charge. An unknown node counts as wrong.

The settled states are written from the logic levels: every input combination of a C-element with each output it can hold, and for a latch both values of D in transparent mode and both stored values in hold with D at either level. The storage nodes are found from the structure, never from the names, as the gate outputs (nets with both NMOS and PMOS diffusions) whose group of conducting nets lies on a feedback loop in a hold state and that settle at a rail there. The control nodes are the gate outputs that GATE alone sets.

| Figure | Meaning |
|---|---|
| static_paths | settled states with a chain of conducting devices from VDD to VSS, including every hold case |
| hold_cases | parts of the hold states settled from every level of their storage nodes, which include every state a late GATE edge or a mixed first column reaches |
| storage_nodes, control_nodes | nodes found from the structure |
| floating_nodes | storage nodes with no driver in a settled hold state |
| unrecovered | single, double and triple storage-node upsets in hold, over both stored values, that end with a storage node, control node or Q wrong or unknown |
| undecided | those of them left unknown by a fight of equal strength |
| snu_unrecovered, dnu_unrecovered, tnu_unrecovered | the same by the number of nodes upset |
| control_unrecovered | single control-node upsets in hold with D opposite the stored value |
| control_pairs_unrecovered | pairs of control nodes, and a control node with a storage node |

An upset holds its nodes at the wrong level while the errors spread as far as they can (only changes away from the settled level are taken), then releases them and lets every net settle. This is the worst order, and the upset recovers when every judged node ends at its settled level. The bench switch_CELL of signoff/kilt.toml (`python -m kilt.switchlevel CELL`) prints these figures for each cell, once, because no corner bears on it. The rows static_paths_CELL, matrix_tnu_recovery and matrix_control_recovery hold on the extracted netlists.

The figures below were printed by `python -m kilt.switchlevel CELL` on the extracted netlists, at commit 1e1023b for ki_cel2_1 and ki_isst_1, at commit 9b152b5 for ki_mtxlat_1, whose figures are those of its schematic, and at commit 7b5f830 for ki_dicelat_1. The sg13g2_dlhq_1 column comes from `python -m kilt.switchlevel sg13g2_dlhq_1 --netlist build/extracted/sg13g2_dlhq_1.spice --descriptions tests/cases`, run once.

| Figure | ki_cel2_1 | ki_isst_1 | ki_dicelat_1 | ki_mtxlat_1 | sg13g2_dlhq_1 |
|---|---|---|---|---|---|
| static_paths | 0 | 0 | 0 | 0 | 0 |
| storage_nodes | 2 | 2 | 4 | 20 | 2 |
| control_nodes | | | 8 | 4 | 2 |
| floating_nodes | | | 0 | 0 | 0 |
| unrecovered | | | 28 | 0 | 6 |
| undecided | | | 16 | 0 | 0 |
| snu_unrecovered | | | 8 | 0 | 4 |
| dnu_unrecovered | | | 12 | 0 | 2 |
| tnu_unrecovered | | | 8 | 0 | 0 |
| control_unrecovered | | | 12 | 0 | 3 |
| control_pairs_unrecovered | | | 118 | 5 | 10 |

Every single upset of ki_dicelat_1 is undecided, because each of its nodes is restored through a fight between a full-strength NMOS and a full-strength PMOS, which a switch-level model cannot judge, and ngspice is the judge of those cases. The pairs x1 with x3 and x2 with x4 flip the latch in both stored values. A strike on one of its four GATE chains writes D into one storage node, so the 12 control upsets that do not print as recovered are that same undecided fight. With one chain for all four gates (tests/cases/ki_dicelat_1_single_chain.spice) the figure was 4, from upsets that write D into every storage node at once. The strike benches judge both in ngspice: every single strike on its storage and control nodes holds. The 5 control pairs of ki_mtxlat_1 that do not recover are the pairs with one node on each GATE chain, which write D into all four first-column nodes, so the chains must be drawn apart.

Each of the 32 ways to drop one interlock (one C-element input moved onto the node of its other input) breaks some of the 1,140 triples of the twenty storage nodes, so no interlock of the wiring is redundant. The counts were printed by `python -m kilt.matrix --drops cells/ki_mtxlat_1/ki_mtxlat_1.spice` at commit 1e1023b, and tests/test_matrix.py finds the same triples in the C-element model.

| Device | Input dropped, moved onto | Triples broken | Input dropped, moved onto | Triples broken |
|---|---|---|---|---|
| b1 | a1 onto a3 | 12 | a3 onto a1 | 35 |
| b2 | a3 onto a4 | 31 | a4 onto a3 | 31 |
| b3 | a1 onto a2 | 37 | a2 onto a1 | 34 |
| b4 | a2 onto a4 | 50 | a4 onto a2 | 39 |
| c1 | b2 onto b3 | 43 | b3 onto b2 | 35 |
| c2 | b1 onto b4 | 42 | b4 onto b1 | 35 |
| c3 | b2 onto b4 | 21 | b4 onto b2 | 57 |
| c4 | b1 onto b3 | 21 | b3 onto b1 | 31 |
| d1 | c1 onto c2 | 46 | c2 onto c1 | 32 |
| d2 | c1 onto c3 | 36 | c3 onto c1 | 45 |
| d3 | c3 onto c4 | 32 | c4 onto c3 | 55 |
| d4 | c2 onto c4 | 35 | c4 onto c2 | 36 |
| e1 | d1 onto d2 | 17 | d2 onto d1 | 29 |
| e2 | d1 onto d4 | 35 | d4 onto d1 | 26 |
| e3 | d2 onto d3 | 35 | d3 onto d2 | 27 |
| e4 | d3 onto d4 | 16 | d4 onto d3 | 31 |

## Strike benches

kilt/seu/strike.py strikes every storage and control node of a cell, as the switch-level analysis finds them in the netlist that `signoff extract` writes, never from their names. The strike is a double-exponential current (5 ps and 50 ps) from ngspice's EXP source, whose integral is the charge asked for. A node at 1 is struck on its NMOS drains with the current leaving it, and a node at 0 on its PMOS drains with the current entering it. A latch is struck in hold with D opposite the stored value, and a C-element in each state with A and B apart, for both values of Y. Each run starts at the DC point of the state, seeded with the node voltages at the end of a transient that writes it, and the strike lands 0.1 ns into the run.

For each node and state, one ngspice process in pipe mode runs every strike, altering the charge in place:

| Run | Length after the strike | Judges |
|---|---|---|
| 100 fC | 5 ns, largest step 50 ps | whether the node crosses VDD/2 (a node that does not is counted in no_crossing), and the cell |
| Qcrit, 12 halvings of 0 to 100 fC (0.024 fC) | 0.5 ns, largest step 10 ps | the least charge at which the node crosses VDD/2 |
| 2 Qcrit | 5 ns | the cell |
| Upset charge, 8 halvings of Qcrit to 100 fC, only where 100 fC upsets the data | 5 ns | the least charge after which Q or a storage node ends on the other side of VDD/2 |

A judged strike holds when Q never crosses VDD/2 and every storage node ends within 10% of VDD of its voltage before the strike. A glitch on Q that returns is no hold, because it reaches whatever Q drives (finding R27). The bench strike_CELL of signoff/kilt.toml (`python -m kilt.seu.strike CELL`, at every corner) prints these figures and a table of every node and state, and writes each node's Qcrit and upset charge to strikes.json in its run folder for the multiple-node strikes to reuse. It stops with an error when ngspice fails or when it finds fewer storage or control nodes than the cell's description lists (finding R28), and at no other time.

| Figure | Meaning |
|---|---|
| nodes_struck | storage and control nodes found |
| no_crossing | nodes that a 100 fC strike does not move past VDD/2 |
| least_qcrit_fc, least_upset_charge_fc | least over every node and state (upset: 100 where nothing upsets) |
| single_upsets | judged strikes at 2 Qcrit and at 100 fC that do not hold |
| single_data_upsets | those of them that leave Q or a storage node on the other side of VDD/2 |
| q_glitch_ps | the longest time Q spent past VDD/2 in any judged strike |

The rows critical_charge_found_CELL bound no_crossing at 0 for the four cells, and single_strike_upsets_CELL bound single_upsets at 0 for ki_dicelat_1 and ki_mtxlat_1. The fault strike_polarity reverses the strike current in a copy, and critical_charge_found_ki_dicelat_1 must then fail.

The figures below were printed by `signoff run signoff/kilt.toml --only spec` at commit b192b5b, on the extracted netlists, but for ki_dicelat_1, whose rows come from the `make signoff` run of commit 7b5f830 after its GATE chains and output were hardened. The sg13g2_dlhq_1 rows come from `python -m kilt.seu.strike sg13g2_dlhq_1 --descriptions tests/cases --netlist build/extracted/sg13g2_dlhq_1.spice --corner CORNER` at the same commit, run once for each corner.

| Cell | Corner | Least Qcrit (fC) | Least upset charge (fC) | Single strikes not held | Of them, data upsets | Longest time of Q past VDD/2 (ps) |
|---|---|---|---|---|---|---|
| ki_cel2_1 | typ | 4.44 | 5.19 | 16 | 14 | 4,995 |
| ki_cel2_1 | slow | 3.39 | 4.15 | 16 | 14 | 4,995 |
| ki_cel2_1 | hot | 4.49 | 4.87 | 16 | 13 | 4,995 |
| ki_isst_1 | typ | 5.20 | 5.94 | 16 | 14 | 4,995 |
| ki_isst_1 | slow | 4.05 | 4.80 | 16 | 13 | 4,995 |
| ki_isst_1 | hot | 5.22 | 5.59 | 16 | 12 | 4,995 |
| ki_dicelat_1 | typ | 9.03 | none up to 100 | 0 | 0 | 0 |
| ki_dicelat_1 | slow | 6.64 | none up to 100 | 0 | 0 | 0 |
| ki_dicelat_1 | hot | 8.81 | none up to 100 | 0 | 0 | 0 |
| ki_mtxlat_1 | typ | 8.42 | none up to 100 | 0 | 0 | 0 |
| ki_mtxlat_1 | slow | 6.10 | none up to 100 | 0 | 0 | 0 |
| ki_mtxlat_1 | hot | 8.25 | none up to 100 | 0 | 0 | 0 |
| sg13g2_dlhq_1 | typ | 7.32 | 9.13 | 14 | 14 | 4,984 |
| sg13g2_dlhq_1 | slow | 5.44 | 7.29 | 14 | 14 | 4,981 |
| sg13g2_dlhq_1 | hot | 7.37 | 8.82 | 14 | 14 | 4,981 |

The C-elements have no redundancy, so a strike of a few femtocoulombs on either storage node flips them, and a time of about 5 ns of Q past VDD/2 is a flip that lasted to the end of the run. The matrix latch held every single strike up to 100 fC at every corner, on storage and control nodes alike, and Q never crossed VDD/2. So did ki_dicelat_1 with its four GATE chains and its C-element output. As first drawn, with one chain and an inverter on x2, its storage nodes held their data up to 100 fC too, but Q crossed VDD/2 for up to 0.30 ns after strikes on x2, which drove it, and on x1 and x3, which pulled x2 with them, and about 29 fC (21 fC at slow) on gate_b or gate_bb opened every transmission gate and wrote D (14 to 15 single strikes not held at each corner, at commit b192b5b). sg13g2_dlhq_1 lost its data at 9.1 fC (qint holding 1) at typ.

Qcrit and upset charge of every node at typ, from the same runs. No node of ki_dicelat_1 was upset up to 100 fC:

| ki_dicelat_1 nodes | Qcrit holding 0 (fC) | Qcrit holding 1 (fC) |
|---|---|---|
| x1, x2, x3, x4 | 13.23, 13.99, 12.77, 13.28 | 9.40, 18.65, 9.03, 18.16 |
| gate_b1, gate_b2, gate_b3, gate_b4 | 12.18, 11.99, 12.13, 12.01 | 12.18, 12.04, 12.04, 12.08 |
| gate_bb1, gate_bb2, gate_bb3, gate_bb4 | 13.67, 12.74, 13.67, 13.09 | 13.67, 12.72, 13.72, 13.09 |

| sg13g2_dlhq_1 node | Qcrit holding 0 (fC) | Qcrit holding 1 (fC) | Upset charge holding 0 (fC) | Upset charge holding 1 (fC) |
|---|---|---|---|---|
| qint | 10.64 | 7.32 | 12.7 | 9.1 |
| qint_b | 21.58 | 27.27 | 36.3 | 36.4 |
| gate_b | 16.46 | 16.09 | 27.2 | 24.0 |
| gate_bb | 23.36 | 23.54 | none up to 100 | 31.6 |

No node of ki_mtxlat_1 was upset up to 100 fC. Its Qcrit ranges from 8.42 fC (d4 holding 1) to 27.47 fC (e1 holding 1):

| ki_mtxlat_1 nodes | Qcrit holding 0 (fC) | Qcrit holding 1 (fC) |
|---|---|---|
| a1, a2, a3, a4 | 13.26, 12.11, 12.55, 10.99 | 14.84, 13.50, 14.01, 12.45 |
| b1, b2, b3, b4 | 10.96, 11.77, 12.52, 15.36 | 9.23, 10.03, 10.64, 13.23 |
| c1, c2, c3, c4 | 10.62, 12.67, 12.52, 11.01 | 12.35, 14.53, 14.50, 12.96 |
| d1, d2, d3, d4 | 13.38, 11.50, 13.38, 10.18 | 11.43, 9.67, 11.40, 8.42 |
| e1, e2, e3, e4 | 24.41, 17.14, 22.46, 15.94 | 27.47, 19.70, 25.46, 18.26 |
| gate_b1, gate_b2, gate_bb1, gate_bb2 | 14.79, 13.89, 17.04, 16.31 | 15.19, 14.28, 16.65, 15.92 |

tests/test_strike.py checks the injected charge against the ngspice integral of the source current (within 1%, both directions), Qcrit against C VDD / 2 for a 10 fF node held by 100 Mohm (within 2%), a node that crosses at 99 fC beside one that needs 101 fC, and the Qcrit of qint_b of sg13g2_dlhq_1 holding 0 against a deck that strikes it 2 ns after GATE falls and bisects the charge in ngspice's own control language (within 2%). The per-node figures for pairs and triples, the adjacency deck and the row matrix_adjacent_triples come with the multiple-node strikes.

## Routed block

block/ holds a small design that OpenROAD-flow-scripts places and routes on the kit's ihp-sg13g2 platform with our LEF, Liberty (typ, and slow for the slow corner) and GDS from build/. Two ki_cel2_1 filter SETs on the inputs a_in and b_in, each against a delayed copy of its own input (a kit delay cell for a_in, two kit buffers for b_in), and ki_isst_1 filters c_in against c_in through a kit delay cell (sg13g2_dlygate4sd3_1). Four bits of data, mixed with the filtered inputs by kit logic, are held in a bank of three sg13g2_dlhq_1 per bit with a majority voter, which is how the payload group hardens its latches today, and beside it in a bank of ki_dicelat_1 and a bank of ki_mtxlat_1 on the same data and gate nets. Three more ki_cel2_1 report when the four voted bits agree. The latch enable (gate) is the block's only clock, and no clock reaches a C-element input, because clock tree synthesis would then treat the C-element's output as a clock net.

| Setting | Value | Reason |
|---|---|---|
| Die and core | 150 by 150 um, core 110 by 110 um | the platform's power ring needs a core of at least 100 um, 20 um inside the die |
| Placement density | 0.5 | |
| Tracks and fill cells | the platform's own | the routed check of `signoff` passes with them (DRC and LVS clean), so the platform is used as the kit ships it |
| NUM_CORES | `nproc` | |

`make block` runs the flow in build/block/flow, copies 6_final.odb and 6_final.gds to build/block/ and keeps the flow's output in build/block/flow.log. The flow's own `make lvs` fails as installed and is not run, because `signoff` judges the block's DRC and LVS. To add a cell to the block, instantiate it in block/kilt_block.v with its pins on real signals. The flow configuration reads every LEF and GDS in build/ and each corner's whole Liberty, so it needs no change. The routed check of `signoff` fails while a row cell of signoff/kilt.toml is missing from the block.

## Use

The two commands below do all set-up on a fresh machine once the tools listed under Tools are present, PDK_ROOT points at the folder that holds ihp-sg13g2 and FLOW_HOME at the flow folder of OpenROAD-flow-scripts.

| Command | What it does |
|---|---|
| `make` | builds every view (layout, LEF, extracted netlists, Liberty, Verilog), routes the block and runs `signoff run signoff/kilt.toml` whole |
| `make test` | runs the unit tests, then `make` |

`make views` copies the built LEF, Liberty and Verilog over the committed files in lef/, lib/ and verilog/ after a deliberate change. `make test` extracts the cells before the unit tests, because the characteriser's tests simulate the extracted netlists. `.ci/run` installs the Debian packages and the Python environment, then runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges the kit's DRC on each cell and on abutted cells, LVS against the hand-written schematic, extraction, the LEF against the layout, originality against the kit's cells and, as they are built, the Verilog, Liberty and routed block. The project configures it in signoff/kilt.toml, which includes the locked signoff/kilt.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and that list also holds every cell, bench and fault of the plan that is not built yet.

## Tools

| Tool | Source | Used for |
|---|---|---|
| KLayout 0.30.8 | machine | layout macros (`klayout -zz -r`) and the kit's DRC |
| Magic 8.3, Netgen 1.5 | machine | extraction and LVS inside `signoff` |
| ngspice 45 | machine | simulation inside `signoff` |
| signoff | machine | sign-off |
| OpenROAD-flow-scripts, OpenROAD, Yosys | machine (FLOW_HOME) | the routed block |
| make, patch, rsync, git, python3-venv | Debian | build and environment |
| klayout 0.30.8, liberty-parser 0.0.29, numpy 2.4.6, pytest 9.0.2 | PyPI | LEF generator, Verilog generator, waveform measurements, the row separations of the matrix latch, the triplicated-bit figures and unit tests |
| Icarus Verilog | machine | compiles the generated Verilog in the unit tests |

The brief allows Magic or klayout-pex for extraction. The project characterises the netlist that `signoff extract` writes with Magic, so klayout-pex is not used.

## Layout

| Path | Contents |
|---|---|
| cells/CELL/ | schematic (CDL), layout macro and Verilog behaviour of one cell |
| layout/ | Ruby row template, device helper, column grid and the track router of ki_mtxlat_1 |
| kilt/ | Python package: cell descriptions, LEF generator, ngspice runner, characteriser, Liberty writer, Verilog generator, switch-level analysis, matrix wiring search, the schematic simulations of the matrix latch and the strike benches (kilt/seu) |
| lef/ | committed LEF abstracts, written by `python3 -m kilt.lef` |
| lib/ | committed Liberty for typ, slow and hot, written by `python -m kilt.liberty` |
| verilog/ | committed Verilog with specify blocks, written by `python3 -m kilt.verilog`, and the shared primitives of kilt_udp.v, written by hand |
| block/ | Verilog, constraints and flow configuration of the routed block |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | row conventions and design review |
| tests/ | unit tests and their cases |
