* ki_isst_1: input-split Schmitt trigger C-element with a weak keeper, kit CDL style

* core_b is the core output (storage), stack_n and stack_p the split
* stacks, and feed_n and feed_p the nodes between each feedback device and
* the series device that cuts it off while A and B differ
.SUBCKT ki_isst_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 stack_n A VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 core_b B stack_n VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 stack_n B feed_n VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 feed_n core_b VDD VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 stack_p A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 core_b B stack_p VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 stack_p B feed_p VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP3 feed_p core_b VSS VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN4 core_b Y VSS VSS sg13_lv_nmos m=1 w=150.00n l=500.00n ng=1
MP4 core_b Y VDD VDD sg13_lv_pmos m=1 w=150.00n l=500.00n ng=1
MN5 Y core_b VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP5 Y core_b VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
