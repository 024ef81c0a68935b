* LONEEND: a lone PMOS (D) at the row end, written for test_bruteforce.py
.SUBCKT LONEEND A B D W Y Z VDD VSS
MN_A Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_A Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_B Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_B q B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP_D W D q VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
