* MUTEX2_1: two-way mutual exclusion element with NOR-gated grants (kocgen).
* Hand-written schematic, the LVS reference. Written from the circuit, never from the layout.
*   o1 = NAND(R1, o2), o2 = NAND(R2, o1): the cross-coupled pair that resolves the requests
*   G1 = NOR(o1, G2), its pull-up sourced from o2; G2 = NOR(o2, G1), its pull-up from o1.
*   A grant rises only once its own NAND output is low, the other is high, and the other
*   grant's pin is low (rule M1 of "The cells: function and rules").
.SUBCKT MUTEX2_1 R1 R2 G1 G2 VDD VSS
*.PININFO R1:I R2:I G1:O G2:O VDD:B VSS:B
* NAND of request 1
MN1 o1 R1 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n1 o2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 o1 R1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 o1 o2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* NAND of request 2
MN3 o2 R2 n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 n2 o1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 o2 R2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 o2 o1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* grant 1
MN5 G1 G2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN6 G1 o1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 G1 G2 m1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP6 m1 o1 o2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* grant 2
MN7 G2 G1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN8 G2 o2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP7 G2 G1 m2 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP8 m2 o2 o1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS MUTEX2_1
