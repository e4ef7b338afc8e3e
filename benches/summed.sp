* summed: phase of the wien_bridge output currents against its clocks

.include block_stimulus.sp

* Periods
.param settle_periods = 4
.param measured_periods = 6
.param measured_start = {settle_periods * period}
.param stop = {(settle_periods + measured_periods) * period}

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
