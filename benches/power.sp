* power: average supply current of wien_bridge over whole drive periods

.include block_stimulus.sp

* Periods
.param settle_periods = 1
.param measured_periods = 1
.param previous_start = {settle_periods * period}
.param measured_start = {(settle_periods + measured_periods) * period}
.param stop = {(settle_periods + 2 * measured_periods) * period}

* With the trapezoidal rule and a 1 ns step the supply current rings at the
* edges and the average comes out 1 to 2 % high, so we integrate with Gear.
.option method = gear
.tran 1n {stop}

* Measure windows
.csparam previous_start = {previous_start}
.csparam measured_start = {measured_start}
.csparam stop = {stop}

.control
set num_threads=1
run

* Two windows in turn
meas tran i_vdd_previous avg i(vdd) from=$&previous_start to=$&measured_start
meas tran i_vdd avg i(vdd) from=$&measured_start to=$&stop

* ngspice counts a source's current from its plus node through the source, so
* i(vdd) is negative.
let idd_previous_ua = -1e6 * i_vdd_previous
let idd_ua = -1e6 * i_vdd
print idd_previous_ua idd_ua
.endc
.end
