* ACP2_1: asymmetric C-element, A common and B plus, with a weak keeper (kocgen).
* Hand-written schematic, the LVS reference. Written from the circuit, never from the layout.
*   x = state node: pulled low by A and B in series, pulled high by A alone
*   Y = NOT x (output inverter)
*   keeper: a weak long-channel inverter from Y back to x
.SUBCKT ACP2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* state stage
MN1 x A n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n1 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP1 x A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* output inverter
MN4 Y x VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Y x VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* keeper
MN5 x Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.70u ng=1
MP5 x Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.70u ng=1
.ENDS ACP2_1
