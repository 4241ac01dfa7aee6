* textbook_isst: input-split Schmitt trigger whose feedback devices reach the stack nodes directly
.subckt textbook_isst Y A B VDD VSS
X0 stack_n A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X1 core_b B stack_n VSS sg13_lv_nmos w=0.64u l=0.13u
X2 stack_n core_b VDD VSS sg13_lv_nmos w=0.3u l=0.13u
X3 stack_p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 core_b B stack_p VDD sg13_lv_pmos w=1.12u l=0.13u
X5 stack_p core_b VSS VDD sg13_lv_pmos w=0.3u l=0.13u
X6 core_b Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u
X7 core_b Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
X8 Y core_b VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X9 Y core_b VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends textbook_isst
