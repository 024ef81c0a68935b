* LONEBRK: a lone NMOS (C) under a PMOS break, written for test_bruteforce.py
.SUBCKT LONEBRK A B C W Y1 Y2 VDD VSS
MN_A Y1 A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
MP_A Y1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_C n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN_B Y2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_B Y2 B W VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
