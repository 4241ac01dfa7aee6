* ki_dicelat_1 as first drawn, with one GATE chain for all four transmission gates and an
* inverter on x2 for Q: a strike on gate_b or gate_bb opens every transmission gate

* x1 and x3 store D, x2 and x4 its complement; each storage node has a
* PMOS gated by the node before it and an NMOS gated by the node after it.
* gate_b and gate_bb are the internal complement and buffer of GATE.
.SUBCKT ki_dicelat_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN0 gate_b GATE VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 gate_b GATE VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 gate_bb gate_b VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 gate_bb gate_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 d_b D VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP2 d_b D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 d_bb d_b VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 d_bb d_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 x1 gate_bb d_bb VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP4 x1 gate_b d_bb VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN5 x3 gate_bb d_bb VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP5 x3 gate_b d_bb VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN6 x2 gate_bb d_b VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP6 x2 gate_b d_b VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN7 x4 gate_bb d_b VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP7 x4 gate_b d_b VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP8 x1 x4 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN8 x1 x2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP9 x2 x1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN9 x2 x3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP10 x3 x2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN10 x3 x4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP11 x4 x3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN11 x4 x1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN12 Q x2 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP12 Q x2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
