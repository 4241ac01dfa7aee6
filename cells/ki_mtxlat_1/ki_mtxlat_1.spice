* ki_mtxlat_1: 4x4 matrix latch, transparent while GATE is high, kit CDL style; its matrix wiring is written by python -m kilt.matrix --seed 1 --limit 100000 --write cells/ki_mtxlat_1/ki_mtxlat_1.spice

* a1 to a4 hold D inverted, written from d_b through the input gates
* while GATE is high and fed back from e1 to e4 while it is low; each
* column inverts, so e1 to e4 follow a1 to a4. Q is an inverting
* C-element on e1 and e3, which no single strike moves together.

.SUBCKT kilt_ce2 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 pstack A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP1 Y B pstack VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 Y B nstack VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN0 nstack A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
.ENDS

* the cut-off core of ki_isst_1: each feedback device reaches its stack
* node through a series device gated by B
.SUBCKT kilt_isst Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 stack_n A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN1 Y B stack_n VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN2 stack_n B feed_n VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 feed_n Y VDD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 stack_p A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP1 Y B stack_p VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP2 stack_p B feed_p VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 feed_p Y VSS VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS

.SUBCKT kilt_tg A Y EN EN_B VDD VSS
*.PININFO A:B Y:B EN:I EN_B:I VDD:B VSS:B
MN0 Y EN A VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y EN_B A VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS

.SUBCKT kilt_ce2_out Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* two stacks of twice the width of kilt_inv_2's devices, so Q keeps the
* drive of an inverter; no keeper, because A and B agree in every settled state
MP0 pstack0 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B pstack0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 pstack1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y B pstack1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 Y B nstack0 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN0 nstack0 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 Y B nstack1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 nstack1 A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
.ENDS

.SUBCKT kilt_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS

.SUBCKT kilt_inv_2 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS

.SUBCKT ki_mtxlat_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* two GATE chains: gate_b1 and gate_bb1 switch the gates of a1 and a2,
* gate_b2 and gate_bb2 those of a3 and a4
xg1 gate_b1 GATE VDD VSS kilt_inv
xg2 gate_bb1 gate_b1 VDD VSS kilt_inv
xg3 gate_b2 GATE VDD VSS kilt_inv
xg4 gate_bb2 gate_b2 VDD VSS kilt_inv
xdata d_b D VDD VSS kilt_inv_2
xi1 d_b a1 gate_bb1 gate_b1 VDD VSS kilt_tg
xi2 d_b a2 gate_bb1 gate_b1 VDD VSS kilt_tg
xi3 d_b a3 gate_bb2 gate_b2 VDD VSS kilt_tg
xi4 d_b a4 gate_bb2 gate_b2 VDD VSS kilt_tg
xf1 e1 a1 gate_b1 gate_bb1 VDD VSS kilt_tg
xf2 e2 a2 gate_b1 gate_bb1 VDD VSS kilt_tg
xf3 e3 a3 gate_b2 gate_bb2 VDD VSS kilt_tg
xf4 e4 a4 gate_b2 gate_bb2 VDD VSS kilt_tg
* matrix wiring begins
xb1 b1 a1 a3 VDD VSS kilt_ce2
xb2 b2 a3 a4 VDD VSS kilt_ce2
xb3 b3 a1 a2 VDD VSS kilt_ce2
xb4 b4 a2 a4 VDD VSS kilt_isst
xc1 c1 b2 b3 VDD VSS kilt_ce2
xc2 c2 b1 b4 VDD VSS kilt_ce2
xc3 c3 b2 b4 VDD VSS kilt_ce2
xc4 c4 b1 b3 VDD VSS kilt_ce2
xd1 d1 c1 c2 VDD VSS kilt_ce2
xd2 d2 c1 c3 VDD VSS kilt_ce2
xd3 d3 c3 c4 VDD VSS kilt_ce2
xd4 d4 c2 c4 VDD VSS kilt_ce2
xe1 e1 d1 d2 VDD VSS kilt_ce2
xe2 e2 d1 d4 VDD VSS kilt_ce2
xe3 e3 d2 d3 VDD VSS kilt_ce2
xe4 e4 d3 d4 VDD VSS kilt_ce2
* matrix wiring ends
xout Q e1 e3 VDD VSS kilt_ce2_out
.ENDS
