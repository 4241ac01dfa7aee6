* ki_dicelat_1: DICE latch, transparent while GATE is high, kit CDL style

* x1 and x3 store D, x2 and x4 its complement; each storage node has a
* PMOS gated by the node before it and an NMOS gated by the node after it.
* Each transmission gate has a GATE chain of its own (gate_bK and gate_bbK
* for the gate of xK), so one strike on a chain writes D into one storage
* node only. Q is an inverting C-element on x2 and x4, which no single
* strike on a storage or control node moves together.
.SUBCKT ki_dicelat_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN2 d_b D VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP2 d_b D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 d_bb d_b VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 d_bb d_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN20 gate_b1 GATE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP20 gate_b1 GATE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN21 gate_bb1 gate_b1 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP21 gate_bb1 gate_b1 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN22 gate_b2 GATE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP22 gate_b2 GATE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN23 gate_bb2 gate_b2 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP23 gate_bb2 gate_b2 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN24 gate_b3 GATE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP24 gate_b3 GATE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN25 gate_bb3 gate_b3 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP25 gate_bb3 gate_b3 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN26 gate_b4 GATE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP26 gate_b4 GATE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN27 gate_bb4 gate_b4 VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP27 gate_bb4 gate_b4 VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN4 x1 gate_bb1 d_bb VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP4 x1 gate_b1 d_bb VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN5 x3 gate_bb3 d_bb VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP5 x3 gate_b3 d_bb VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN6 x2 gate_bb2 d_b VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP6 x2 gate_b2 d_b VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN7 x4 gate_bb4 d_b VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP7 x4 gate_b4 d_b VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP8 x1 x4 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN8 x1 x2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP9 x2 x1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN9 x2 x3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP10 x3 x2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN10 x3 x4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP11 x4 x3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN11 x4 x1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
* Q: two stacks, each as strong as the 0.64 um and 1.12 um inverter that drove Q before
MP12 pstack0 x2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP13 Q x4 pstack0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP14 pstack1 x2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP15 Q x4 pstack1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN13 Q x4 nstack0 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN12 nstack0 x2 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN15 Q x4 nstack1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN14 nstack1 x2 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS
