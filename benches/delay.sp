* delay: clock to bridge input delay of both driver chains of wien_bridge and their difference

.include block_stimulus.sp

* Periods
.param settle_periods = 0
.param measured_start = {settle_periods * period}
.param stop = {(settle_periods + 1) * period}

* At the default tolerances the error control lets the steps through an edge grow
* so long that the delays come out 7 to 13 ps short, and a finer maximum step cures
* that only slowly. The tighter tolerances bring them within 0.05 ps at every corner.
.option method = gear reltol = 1e-5 trtol = 1
.tran 10n {stop}

* Threshold and window
.csparam half_vdd = {vdd / 2}
.csparam measured_start = {measured_start}

.control
set num_threads=1
run

* Delays at mid-rail
* meas passes its result on rounded to seven digits. A crossing a microsecond into
* the run then keeps only whole picoseconds, so we measure each delay from trigger
* to target.
meas tran p_rise trig v(ckp) val=$&half_vdd rise=1 td=$&measured_start targ v(xdut.dp) val=$&half_vdd rise=1 td=$&measured_start
meas tran p_fall trig v(ckp) val=$&half_vdd fall=1 td=$&measured_start targ v(xdut.dp) val=$&half_vdd fall=1 td=$&measured_start
meas tran n_rise trig v(ckn) val=$&half_vdd rise=1 td=$&measured_start targ v(xdut.dn) val=$&half_vdd rise=1 td=$&measured_start
meas tran n_fall trig v(ckn) val=$&half_vdd fall=1 td=$&measured_start targ v(xdut.dn) val=$&half_vdd fall=1 td=$&measured_start

* Mean of rise and fall
let delay_p_ps = 1e12 * (p_rise + p_fall) / 2
let delay_n_ps = 1e12 * (n_rise + n_fall) / 2
let mismatch_ps = delay_p_ps - delay_n_ps
let skew_ps = abs(mismatch_ps)
print delay_p_ps delay_n_ps mismatch_ps skew_ps
.endc
.end
