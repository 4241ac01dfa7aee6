* ki_cel2_1: two-input C-element with a weak keeper, kit CDL style

.SUBCKT ki_cel2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 nstack A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 state_b B nstack VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 pstack A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 state_b B pstack VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 state_b Y VSS VSS sg13_lv_nmos m=1 w=150.00n l=500.00n ng=1
MP2 state_b Y VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
MN3 Y state_b VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP3 Y state_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
