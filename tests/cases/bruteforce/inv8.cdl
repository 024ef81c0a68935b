* Eight inverters, eight columns
.SUBCKT INV8 A0 A1 A2 A3 A4 A5 A6 A7 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 VDD VSS
MN_I0 Y0 A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I0 Y0 A0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I1 Y1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I1 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I2 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I2 Y2 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I3 Y3 A3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I3 Y3 A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I4 Y4 A4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I4 Y4 A4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I5 Y5 A5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I5 Y5 A5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I6 Y6 A6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I6 Y6 A6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I7 Y7 A7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I7 Y7 A7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
