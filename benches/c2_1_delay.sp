C2_1 delay from A, each input driven by a kit inverter (kocgen)
* The netlist under test is netlist.spice in the run folder: the annotated pre-layout
* netlist or the extracted one (tools/compare/delay.py copies it there). The kit's models
* and stdcell SPICE come through the sourcepath of the kit's .spiceinit.
* B rises first, then A: Y rises after A (the last input). B falls, then A: Y falls after A.
* Delays are pin to pin, 50% to 50% of VDD; Y drives one sg13g2_inv_1.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include netlist.spice
.temp 25

vdd vdd 0 1.2
vina ina 0 pwl(0 1.2 3n 1.2 3.05n 0 7n 0 7.05n 1.2)
vinb inb 0 pwl(0 1.2 1n 1.2 1.05n 0 5n 0 5.05n 1.2)
xia a ina vdd 0 sg13g2_inv_1
xib b inb vdd 0 sg13g2_inv_1
xdut a b y vdd 0 C2_1
xload yl y vdd 0 sg13g2_inv_1

.tran 5p 10n
.meas tran td_rise trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
.meas tran td_fall trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
.meas tran slew_a_rise trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
.end
