MUTEX2_1 grants under request skew and in both hand-overs (kocgen)
* Each case has its own MUTEX2_1, its own kit inverters driving R1 and R2, and its own loads.
* Skew cases: both requests rise near 1 ns, R2 later than R1 by the case's skew (negative:
* earlier), and stay high, so exactly one grant must be held at the end. Grants drive one
* sg13g2_inv_1 each.
* Hand-over a: R1 at 1 ns, R2 at 2 ns (it waits), R1 falls at 3 ns and G2 takes over. G1, the
* old grant, carries 300 fF and G2, the new one, 5 fF. Hand-over b is its mirror image.
* The waveforms go to grants.txt for benches/mutex_grants.py, which prints both_high_frac and
* fails a run that ends with no grant or both. meas_peak_a reads hand-over a apart from it.
.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}

.subckt skewcase g1 g2 vdd skew=0
vin1 in1 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vin2 in2 0 pwl(0 {vdd} {1n + skew} {vdd} {1.05n + skew} 0)
xd1 r1 in1 vdd 0 sg13g2_inv_1
xd2 r2 in2 vdd 0 sg13g2_inv_1
xdut r1 r2 g1 g2 vdd 0 MUTEX2_1
xl1 l1 g1 vdd 0 sg13g2_inv_1
xl2 l2 g2 vdd 0 sg13g2_inv_1
.ends

.subckt handover first second vdd
vin1 in1 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
vin2 in2 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xd1 first in1 vdd 0 sg13g2_inv_1
xd2 second in2 vdd 0 sg13g2_inv_1
.ends

* skews in ps: +-100, 10, 1, 0.1, 0.01, 0.001 and 0
xs_p100 p100_g1 p100_g2 vdd skewcase skew=100p
xs_m100 m100_g1 m100_g2 vdd skewcase skew=-100p
xs_p10 p10_g1 p10_g2 vdd skewcase skew=10p
xs_m10 m10_g1 m10_g2 vdd skewcase skew=-10p
xs_p1 p1_g1 p1_g2 vdd skewcase skew=1p
xs_m1 m1_g1 m1_g2 vdd skewcase skew=-1p
xs_p01 p01_g1 p01_g2 vdd skewcase skew=0.1p
xs_m01 m01_g1 m01_g2 vdd skewcase skew=-0.1p
xs_p001 p001_g1 p001_g2 vdd skewcase skew=0.01p
xs_m001 m001_g1 m001_g2 vdd skewcase skew=-0.01p
xs_p0001 p0001_g1 p0001_g2 vdd skewcase skew=0.001p
xs_m0001 m0001_g1 m0001_g2 vdd skewcase skew=-0.001p
xs_zero zero_g1 zero_g2 vdd skewcase skew=0

* hand-over a: R1 released while R2 waits; G1 old (300 fF), G2 new (5 fF)
xh_a a_r1 a_r2 vdd handover
xdut_a a_r1 a_r2 a_g1 a_g2 vdd 0 MUTEX2_1
ca_old a_g1 0 300f
ca_new a_g2 0 5f
* hand-over b: the mirror; G2 old (300 fF), G1 new (5 fF)
xh_b b_r2 b_r1 vdd handover
xdut_b b_r1 b_r2 b_g1 b_g2 vdd 0 MUTEX2_1
cb_old b_g2 0 300f
cb_new b_g1 0 5f

bmin_a mina 0 v = min(v(a_g1), v(a_g2))
.tran 1p 6n 0 10p
.meas tran meas_peak_a max v(mina)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata grants.txt v(p100_g1) v(p100_g2) v(m100_g1) v(m100_g2) v(p10_g1) v(p10_g2) v(m10_g1) v(m10_g2) v(p1_g1) v(p1_g2) v(m1_g1) v(m1_g2) v(p01_g1) v(p01_g2) v(m01_g1) v(m01_g2) v(p001_g1) v(p001_g2) v(m001_g1) v(m001_g2) v(p0001_g1) v(p0001_g2) v(m0001_g1) v(m0001_g2) v(zero_g1) v(zero_g2) v(a_g1) v(a_g2) v(b_g1) v(b_g2)
.endc
.end
