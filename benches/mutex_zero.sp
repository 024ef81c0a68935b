MUTEX2_1 at zero request skew, for mismatch samples (kocgen)
* Both requests rise at 1 ns through identical kit inverters and stay high. A symmetric netlist
* could stay metastable; each mismatch sample must still end with exactly one grant, which
* benches/mutex_grants.py checks from grants.txt.
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vin in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xd1 r1 in vdd 0 sg13g2_inv_1
xd2 r2 in vdd 0 sg13g2_inv_1
xdut r1 r2 zero_g1 zero_g2 vdd 0 MUTEX2_1
xl1 l1 zero_g1 vdd 0 sg13g2_inv_1
xl2 l2 zero_g2 vdd 0 sg13g2_inv_1

.tran 1p 6n 0 10p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata grants.txt v(zero_g1) v(zero_g2)
.endc
.end
