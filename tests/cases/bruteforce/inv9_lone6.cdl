* INV9L6: nine inverters; I0 I2 I4 keep only their NMOS, I1 I3 I5 only their PMOS
.SUBCKT INV9L6 A0 Y0 A1 Y1 A2 Y2 A3 Y3 A4 Y4 A5 Y5 A6 Y6 A7 Y7 A8 Y8 VDD VSS
MN_I0 Y0 A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I1 Y1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I2 Y2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I3 Y3 A3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I4 Y4 A4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I5 Y5 A5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I6 Y6 A6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I6 Y6 A6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I7 Y7 A7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I7 Y7 A7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN_I8 Y8 A8 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP_I8 Y8 A8 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
