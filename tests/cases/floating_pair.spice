* floating_pair: two cross-coupled inverters, and a node f that a pass device joins to q only while A is high
.subckt floating_pair Y A B VDD VSS
X0 q qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X1 q qb VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X2 qb q VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X3 qb q VDD VDD sg13_lv_pmos w=0.64u l=0.13u
X4 f A q VSS sg13_lv_nmos w=0.42u l=0.13u
X5 Y f VSS VSS sg13_lv_nmos w=0.42u l=0.13u
X6 Y f VDD VDD sg13_lv_pmos w=0.64u l=0.13u
.ends floating_pair
