* stuck_celement: the output is held low whatever the inputs do
.subckt stuck_celement Y A B VDD VSS
X0 Y VDD VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Y VDD VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X2 VSS A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X3 VSS B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends stuck_celement
