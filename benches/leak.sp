* leak: supply current of trim_rom with the read clock stopped low, and then stopped high after a read of a 1

xdut a3 a2 a1 a0 clk q3 q2 q1 q0 vdd 0 trim_rom
vdd vdd 0 {vdd}

* Address 7, which holds 1111 in the committed contents
va3 a3 0 0
va2 a2 0 {vdd}
va1 a1 0 {vdd}
va0 a0 0 {vdd}

* One read, then the clock stays low for 1 ms. A second read starts at 1 ms
* and the clock stays high for 4 ms. At ff and 85 C a bit line that nothing
* holds falls about 1 V in half a millisecond, at tt in about 250 ms.
.param edge = 1n
.param low_stop = 1m
.param stop = 5m
vclk clk 0 pwl(0 0 0.5u 0 {0.5u + edge} {vdd} 1u {vdd} {1u + edge} 0 {low_stop} 0 {low_stop + edge} {vdd})

* Off current of the three sizes that leak most, each with the full supply across
* it and from a supply of its own, for the hand count of the leakage: the bitcell
* nmos, the pmos of the latches and word-line drivers, and the sense pmos
vdd_nmos vdd_nmos 0 {vdd}
xnmos_off vdd_nmos 0 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
vdd_pmos vdd_pmos 0 {vdd}
xpmos_off 0 vdd_pmos vdd_pmos vdd_pmos sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
vdd_wide vdd_wide 0 {vdd}
xwide_off 0 vdd_wide vdd_wide vdd_wide sg13_hv_pmos w=2u l=0.4u ng=1 m=1
.csparam settled = {stop}

* Gear integration, 2000 steps of 2.5 us outside the edges
.option method = gear
.tran 2.5u {stop}

.control
set num_threads=1
run

meas tran nmos_off find i(vdd_nmos) at=$&settled
meas tran pmos_off find i(vdd_pmos) at=$&settled
meas tran wide_off find i(vdd_wide) at=$&settled
let nmos_off_pa = -1e12 * nmos_off
let pmos_off_pa = -1e12 * pmos_off
let wide_pmos_off_pa = -1e12 * wide_off
print nmos_off_pa pmos_off_pa wide_pmos_off_pa

* Table for benches/leak_check.py, on the 2.5 us grid
linearize v(clk) i(vdd) v(a3) v(a2) v(a1) v(a0) v(q3) v(q2) v(q1) v(q0)
set wr_singlescale
set wr_vecnames
wrdata leak.data v(clk) i(vdd) v(a3) v(a2) v(a1) v(a0) v(q3) v(q2) v(q1) v(q0)
.endc
.end
