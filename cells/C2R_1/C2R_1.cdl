* C2R_1: two-input Muller C-element with reset and a weak keeper (kocgen).
* Hand-written schematic, the LVS reference. Written from the circuit, never from the layout.
*   Rb = NOT R
*   x = state node: pulled low by A, B and Rb in series; pulled high by A and B in series, or
*       by Rb alone (R high cuts the pull-down and forces x high: state 0)
*   Y = NOT x (output inverter)
*   keeper: a weak long-channel inverter from Y back to x
.SUBCKT C2R_1 A B R Y VDD VSS
*.PININFO A:I B:I R:I Y:O VDD:B VSS:B
* reset inverter
MN1 Rb R VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 Rb R VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* state stage
MN2 x A n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 n1 B n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 n2 Rb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP2 x A p1 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 x Rb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* output inverter
MN5 Y x VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 Y x VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* keeper
MN6 x Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.70u ng=1
MP6 x Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.70u ng=1
.ENDS C2R_1
