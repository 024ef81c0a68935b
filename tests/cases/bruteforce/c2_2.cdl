* C2_2-like netlist: C2_1's devices twice, keys .0 and .1, eight columns
.SUBCKT C2_2 A B Y VDD VSS
MN_x.A.0 x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN_x.B.0 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_x.A.1 x A n2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN_x.B.1 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_x.A.0 x A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP_x.B.0 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_x.A.1 x A p2 VDD sg13_lv_pmos w=1.12u l=0.13u
MP_x.B.1 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_Y.x.0 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Y.x.0 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_Y.x.1 Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Y.x.1 Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_keeper.0 x Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MP_keeper.0 x Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
MN_keeper.1 x Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MP_keeper.1 x Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
.ENDS
