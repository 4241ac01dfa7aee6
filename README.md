# KILT

KILT (Keeper-Interlocked Latch Trials) is a library of upset-hardened storage cells for the IHP SG13G2 process and the study that compares them. Every cell is a real row cell that abuts the kit's sg13g2_stdcell in 3.78 um rows on the 0.48 um CoreSite. It is drawn by a KLayout Ruby macro from the kit's SG13_dev PCells, extracted, characterised from its own extracted netlist and signed off. The same benches then measure what each hardening scheme costs in standby leakage, area and delay, and what it buys against node strikes, beside the kit's sg13g2_dlhq_1.

## Cells

| Cell | Function | Pins | Transistors | Width | State |
|---|---|---|---|---|---|
| ki_cel2_1 | Two-input C-element, Y takes the common value when A and B agree and holds otherwise | A B Y | 8 | 3.36 um (7 sites) | drawn, LVS and DRC clean, LEF, Liberty at typ, slow and hot, Verilog with specify, in the block |
| ki_isst_1 | Input-split Schmitt trigger with the function of ki_cel2_1 and hysteresis, used as C-element, SET filter and delay element | A B Y | 12 | 5.28 um (11 sites) | as ki_cel2_1 |
| ki_dicelat_1 | DICE latch, transparent while GATE is high, Q not inverted, a drop-in for sg13g2_dlhq_1 | D GATE Q | 26 | 12.48 um (26 sites) | as ki_cel2_1, with latch arcs, setup, hold and pulse width |

The rest of the set (ki_mtxlat_1, ki_dicelat_2, ki_dnulat_1, ki_dicedff_1 and ki_cel2_2) is not built yet and stands in signoff/pending.

ki_cel2_1 holds its state statically. Series input stacks drive the state node (state_b), a weak keeper (W = 0.15 um, L = 0.5 um) holds it while A and B differ, and an output inverter isolates it from the routed load. The spec rows keeper_pull_down and keeper_pull_up of signoff/kilt.toml hold the input stack against the keeper at full strength (bench cells/ki_cel2_1/keeper.sp, with Y forced opposite the new state). The state node must end within 20% of VDD of its new rail at typ, slow and hot, each at -40 C and 125 C and at 1.08 V and 1.32 V. The fast and skewed process corners (ff, fs, sf) are not locked corners, so the keeper is not checked there, and that gap stands in signoff/pending. The row conventions are in doc/row.rst.

ki_isst_1 splits each stack of a Schmitt-trigger inverter between A and B, so its core output (core_b) switches only when both inputs agree, and the feedback devices from core_b to the stack nodes (stack_n, stack_p) give it hysteresis. The textbook core draws tens of microamps in two of its hold states, where the rail-side device and the feedback device of one stack both conduct. Each feedback device of ki_isst_1 therefore reaches its stack node through a series device gated by B, which is off in exactly those states. The nodes between them (feed_n, feed_p) are stack nodes that can sit near VDD - Vt. A keeper and an output inverter as in ki_cel2_1 hold core_b while A and B differ and make Y non-inverting. The bench isst_current (kilt/settled.py) seeds each of the six settled states, checks that it holds and prints the largest supply current at the DC operating point, which the row isst_settled_current bounds at 50 nA. The rows isst_keeper_pull_down and isst_keeper_pull_up hold the core against the keeper as the keeper rows of ki_cel2_1 do.

The bench isst_hysteresis sweeps A and B together up and then down at the DC operating point and prints both switching thresholds (Y crossing VDD/2) and their difference. It bounds nothing. At slow the downward sweep's first point converges only through ngspice's transient fallback, which `signoff` notes. The figures below were printed by `signoff run signoff/kilt.toml` on the extracted netlist at commit 567dbbd.

| Corner | Rising threshold (V) | Falling threshold (V) | Hysteresis (mV) |
|---|---|---|---|
| typ | 0.695 | 0.371 | 324.0 |
| slow | 0.633 | 0.339 | 293.8 |
| hot | 0.670 | 0.456 | 214.8 |

ki_dicelat_1 stores D on four nodes. x1 and x3 hold D and x2 and x4 its complement, and each node is driven by a PMOS gated from the node before it and an NMOS gated from the node after it, so a single upset node is restored by the two nodes it does not drive. While GATE is high, four transmission gates write the buffered D (d_bb) into x1 and x3 and its complement (d_b) into x2 and x4. GATE is buffered inside the cell (gate_b and gate_bb), so these two nets are the control nodes whose strikes the study reports apart. Q is an inverter on x2. The core devices are 0.30 um wide and the transmission gates and D buffers 0.64 um (NMOS) and 1.12 um (PMOS), because with weaker writers the operating point in transparent mode can keep the old value against the transmission gates. The setup, hold and pulse-width searches pass only when Q and all four storage nodes are within 10% of VDD of their new rails 20 ns after GATE falls. The layout routes x3 and x4 on GatPoly along the top of the cell, and its wire resistance is not extracted (`signoff` extracts capacitance only for these cells).

The fault dice_d_gate_swap of signoff/kilt.toml exchanges D and GATE in the schematic and the layout of a copy, so LVS still matches, and the logic check must then fail. Its build is `make layout` alone, because a characterisation of the swapped latch would fail and count as no catch.

### Beside sg13g2_dlhq_1

Delays are at 0.0966 ns input slew and 0.0234 pF, and setup and hold at 0.0186 ns on D and GATE. The sg13g2_dlhq_1 figures at typ are the kit's own typ Liberty (sg13g2_stdcell_typ_1p20V_25C). The kit has no Liberty at 1.20 V and 125 C, so the hot leakage of sg13g2_dlhq_1 comes from `python -m kilt.characterise sg13g2_dlhq_1 --corner hot --corner typ --descriptions tests/cases --no-area`, run once on its extracted netlist, which gave 334.2 pW mean and 383.0 pW worst at typ against the kit's 368.5 pW and 417.2 pW. The ki_dicelat_1 figures are from lib/ at commit 4583ba4. Leakage is the power from every source at the DC operating point.

| Figure | ki_dicelat_1 | sg13g2_dlhq_1 |
|---|---|---|
| Area (um2) | 47.17 | 30.84 |
| D to Q, rise and fall (ns) | 0.271, 0.430 | 0.277, 0.246 |
| Setup, D rising and falling (ns) | 0.086, 0.234 | 0.103, 0.046 |
| Hold, D rising and falling (ns) | -0.084, -0.232 | -0.095, -0.037 |
| Leakage at typ, mean and worst state (pW) | 423.3, 557.9 | 368.5, 417.2 |
| Leakage at hot, mean and worst state (pW) | 18,820, 28,172 | 13,164, 16,063 |

## Characterisation

kilt/characterise.py simulates the netlist that `signoff extract` writes, with the models and options that `signoff` loads, and writes one record for each cell and corner. lib/kilt_CORNER.lib is written from these records by kilt/liberty.py, and verilog/CELL.v adds a specify block to the behaviour in cells/CELL/CELL.v, with the typ Liberty entry at 0.0966 ns input slew and 0.0234 pF load for each path. Each cell has a description (cells/CELL/CELL.toml) that gives its kind, its pins and its storage nodes.

| Figure | Method | Grid |
|---|---|---|
| Delay and slew | straight-ramp input, 50% delay and 20% to 80% slew, rise and fall in one transient | the kit's 7 slews by 7 loads |
| Internal energy | supply energy of each edge, less leakage and, on a rising output, the load's CV2 | as delay |
| Pin capacitance | charge drawn from the input source over a full swing | at 0.0966 ns and 0.0234 pF |
| Leakage | power from every source at the DC operating point of each stable state, seeded with the node voltages at the end of the transient that wrote it | every stable state |
| Setup and hold | bisection of the data edge against GATE falling, 10 steps at the first grid point and 6 steps bracketed from the neighbouring one | 3 by 3 slews (0.0186, 0.51636, 2.5074 ns) |
| Minimum pulse width | bisection, 10 steps, for both stored values | the kit's 4 GATE slews |

A constraint or pulse-width trial passes only when Q and every storage node are within 10% of VDD of their new rail 20 ns after the GATE edge. A C-element's arcs carry a `when` on the other input, with rise and fall in separate timing groups, because Y rises only with the other input high and falls only with it low. Leakage agrees with a 20 us transient of the same state, and a transient read 20 ns after the change is several times too high (tests/test_characterise.py on sg13g2_dlhq_1). The unit tests run the latch path at one grid point on sg13g2_dlhq_1, against the kit's typ Liberty, and on ki_dicelat_1, against its own committed Liberty.

Each ngspice process runs one arc, one set of leakage states or one constraint search of one cell and corner, loops over its points with `alterparam`, `reset` and `tran`, and has its own folder under build/char/runs with a .spiceinit that sets one thread. The processes are spread over `nproc` workers, and the run counts and times are in doc/ci_budget.rst.

## Routed block

block/ holds a small design that OpenROAD-flow-scripts places and routes on the kit's ihp-sg13g2 platform with our LEF, Liberty (typ, and slow for the slow corner) and GDS from build/. Two ki_cel2_1 filter SETs on the inputs a_in and b_in, each against a delayed copy of its own input (a kit delay cell for a_in, two kit buffers for b_in), and ki_isst_1 filters c_in against c_in through a kit delay cell (sg13g2_dlygate4sd3_1). Four bits of data, mixed with the filtered inputs by kit logic, are held in a bank of three sg13g2_dlhq_1 per bit with a majority voter, which is how the payload group hardens its latches today. Three more ki_cel2_1 report when the four voted bits agree. The latch enable (gate) is the block's only clock, and no clock reaches a C-element input, because clock tree synthesis would then treat the C-element's output as a clock net.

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
| klayout 0.30.8, liberty-parser 0.0.29, numpy 2.4.6, pytest 9.0.2 | PyPI | LEF generator, Verilog generator, waveform measurements and unit tests |
| Icarus Verilog | machine | compiles the generated Verilog in the unit tests |

The brief allows Magic or klayout-pex for extraction. The project characterises the netlist that `signoff extract` writes with Magic, so klayout-pex is not used.

## Layout

| Path | Contents |
|---|---|
| cells/CELL/ | schematic (CDL), layout macro and Verilog behaviour of one cell |
| layout/ | Ruby row template and device helper |
| kilt/ | Python package: LEF generator, ngspice runner, characteriser, Liberty writer and Verilog generator |
| lef/ | committed LEF abstracts, written by `python3 -m kilt.lef` |
| lib/ | committed Liberty for typ, slow and hot, written by `python -m kilt.liberty` |
| verilog/ | committed Verilog with specify blocks, written by `python3 -m kilt.verilog` |
| block/ | Verilog, constraints and flow configuration of the routed block |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | row conventions and design review |
| tests/ | unit tests and their cases |
