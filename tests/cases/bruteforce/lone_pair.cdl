* LONEPAIR: a lone NMOS (C) and a lone PMOS (D) side by side, written for test_bruteforce.py
.SUBCKT LONEPAIR A B C D Y Z VDD VSS
MN_A Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP_A Y A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
MN_C n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_D p1 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_B Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_B Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
