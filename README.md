# KILT

KILT (Keeper-Interlocked Latch Trials) is a library of upset-hardened storage cells for the IHP SG13G2 process and the study that compares them. Every cell is a real row cell that abuts the kit's sg13g2_stdcell in 3.78 um rows on the 0.48 um CoreSite. It is drawn by a KLayout Ruby macro from the kit's SG13_dev PCells, extracted, characterised from its own extracted netlist and signed off. The same benches then measure what each hardening scheme costs in standby leakage, area and delay, and what it buys against node strikes, beside the kit's sg13g2_dlhq_1.

## Cells

| Cell | Function | Pins | Transistors | Width | State |
|---|---|---|---|---|---|
| ki_cel2_1 | Two-input C-element, Y takes the common value when A and B agree and holds otherwise | A B Y | 8 | 3.36 um (7 sites) | drawn, LVS and DRC clean, LEF |

The rest of the set (ki_isst_1, ki_dicelat_1, ki_mtxlat_1, ki_dicelat_2, ki_dnulat_1, ki_dicedff_1 and ki_cel2_2) is not built yet and stands in signoff/pending.

ki_cel2_1 holds its state statically. Series input stacks drive the state node (state_b), a weak keeper (W = 0.15 um, L = 0.5 um) holds it while A and B differ, and an output inverter isolates it from the routed load. The spec rows keeper_pull_down and keeper_pull_up of signoff/kilt.toml hold the input stack against the keeper at full strength (bench cells/ki_cel2_1/keeper.sp, with Y forced opposite the new state). The state node must end within 20% of VDD of its new rail at typ, slow and hot, each at -40 C and 125 C and at 1.08 V and 1.32 V. The fast and skewed process corners (ff, fs, sf) are not locked corners, so the keeper is not checked there, and that gap stands in signoff/pending. The row conventions are in doc/row.rst.

## Use

The two commands below do all set-up on a fresh machine once the tools listed under Tools are present and PDK_ROOT points at the folder that holds ihp-sg13g2.

| Command | What it does |
|---|---|
| `make` | builds every view (layout, LEF, extracted netlists) and runs `signoff run signoff/kilt.toml` whole |
| `make test` | runs the unit tests, then `make` |

`make views` copies the built LEF over the committed files in lef/ after a deliberate change. `.ci/run` installs the Debian packages and the Python environment, then runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges the kit's DRC on each cell and on abutted cells, LVS against the hand-written schematic, extraction, the LEF against the layout, originality against the kit's cells and, as they are built, the Verilog, Liberty and routed block. The project configures it in signoff/kilt.toml, which includes the locked signoff/kilt.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason, and that list also holds every cell, bench and fault of the plan that is not built yet.

## Tools

| Tool | Source | Used for |
|---|---|---|
| KLayout 0.30.8 | machine | layout macros (`klayout -zz -r`) and the kit's DRC |
| Magic 8.3, Netgen 1.5 | machine | extraction and LVS inside `signoff` |
| ngspice 45 | machine | simulation inside `signoff` |
| signoff | machine | sign-off |
| make, patch, rsync, git, python3-venv | Debian | build and environment |
| klayout 0.30.8, pytest 9.0.2 | PyPI | LEF generator and unit tests |

The brief allows Magic or klayout-pex for extraction. The project characterises the netlist that `signoff extract` writes with Magic, so klayout-pex is not used.

## Layout

| Path | Contents |
|---|---|
| cells/CELL/ | schematic (CDL), layout macro and Verilog behaviour of one cell |
| layout/ | Ruby row template and device helper |
| kilt/ | Python package (LEF generator) |
| lef/ | committed LEF abstracts, written by `python3 -m kilt.lef` |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | row conventions and design review |
| tests/ | unit tests and their cases |
