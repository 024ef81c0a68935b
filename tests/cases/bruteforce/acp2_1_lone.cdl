* ACP2_1 with x pulled down by A & B and up by A alone, so x.B is a lone NMOS;
* written for test_bruteforce.py in the form kocgen writes devices.cdl
.SUBCKT ACP2_1 A B Y VDD VSS
MN_x.A x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN_x.B n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_x.A x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_Y.x Y x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_Y.x Y x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_keeper x Y VSS VSS sg13_lv_nmos w=0.15u l=0.5u
MP_keeper x Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
.ENDS
