* power: average supply current of wien_bridge over whole drive periods

* Periods
.param f_drive = 500k
.param period = {1 / f_drive}
.param edge = 1n
.param settle_periods = 1
.param measured_periods = 1
.param previous_start = {settle_periods * period}
.param measured_start = {(settle_periods + measured_periods) * period}
.param stop = {(settle_periods + 2 * measured_periods) * period}

xdut ckp ckn outp outn vdd 0 wien_bridge
vdd vdd 0 {vdd}

* Complementary clocks
vckp ckp 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
vckn ckn 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge} {period})

* Outputs at the virtual ground
voutp outp 0 dc {vdd / 2}
voutn outn 0 dc {vdd / 2}

* Settled start
* Each period begins as CKP rises, when XP and XN stand at these fractions of VDD
* in the periodic steady state at tt. The .ic holds them through the operating
* point only, so C_p starts with the right charge. MP and MN are left at DP and DN,
* 6 % of VDD from their steady state, because the top cell labels XP and XN but
* not MP and MN. That error dies away within the settling period.
.param start_x = 0.3961
.ic v(xdut.xcore.xp) = {start_x * vdd} v(xdut.xcore.xn) = {(1 - start_x) * vdd}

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
