A21OI delay from A1, each input driven by a kit inverter (kocgen)
* The netlist under test is netlist.spice in the run folder, as for the C2_1 deck.
* A2 is held high and B1 low, so Y = NOT A1: Y falls after A1 rises and rises after it falls.
* Delays are pin to pin, 50% to 50% of VDD; Y drives one sg13g2_inv_1.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include netlist.spice
.temp 25

vdd vdd 0 1.2
vina1 ina1 0 pwl(0 1.2 1n 1.2 1.05n 0 5n 0 5.05n 1.2)
vina2 ina2 0 0
vinb1 inb1 0 1.2
xia1 a1 ina1 vdd 0 sg13g2_inv_1
xia2 a2 ina2 vdd 0 sg13g2_inv_1
xib1 b1 inb1 vdd 0 sg13g2_inv_1
xdut a1 a2 b1 y vdd 0 A21OI
xload yl y vdd 0 sg13g2_inv_1

.tran 5p 8n
.meas tran td_fall trig v(a1) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran td_rise trig v(a1) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.end
