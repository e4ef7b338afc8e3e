* summed: phase of the wien_bridge output currents against its clocks

* Periods
.param f_drive = 500k
.param period = {1 / f_drive}
.param edge = 1n
.param settle_periods = 4
.param measured_periods = 6
.param measured_start = {settle_periods * period}
.param stop = {(settle_periods + measured_periods) * period}

xdut ckp ckn outp outn vdd 0 wien_bridge
vdd vdd 0 {vdd}

* Complementary clocks
vckp ckp 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
vckn ckn 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge} {period})

* Outputs at the virtual ground
* ngspice counts a source's current from its plus node through the source, so
* i(voutp) is the current that the bridge delivers into OUTP.
voutp outp 0 dc {vdd / 2}
voutn outn 0 dc {vdd / 2}

* Settled start, as in the power bench
.param start_x = 0.3961
.ic v(xdut.xcore.xp) = {start_x * vdd} v(xdut.xcore.xn) = {(1 - start_x) * vdd}

* The drive deck's tolerance, so that both runs see the same drive
.option method = gear reltol = 1e-5
.csparam measured_start = {measured_start}
.csparam stop = {stop}

* The run keeps only the measured periods, which the bench finds by their length
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 1n $&stop $&measured_start
let clock = v(ckp) - v(ckn)
let output = i(voutp) - i(voutn)
wrdata summed.data clock output
.endc
.end
