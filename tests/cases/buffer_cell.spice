* buffer_cell: two inverters from A to Y, with B on a gate only, so nothing stores a value
.subckt buffer_cell Y A B VDD VSS
X0 n A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 n A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 Y n VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X3 Y n VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X4 VSS B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ends buffer_cell
