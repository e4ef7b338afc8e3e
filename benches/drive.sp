* drive: phase lag of the wien_bridge drive at -40, 27 and 85 C

.include block_stimulus.sp

* Periods
.param settle_periods = 1
.param measured_periods = 1
.param measured_start = {settle_periods * period}
.param stop = {(settle_periods + measured_periods) * period}

* At ngspice's default reltol of 1e-3 the crossings of the drive moved by up to 16 ps
* between maximum steps of 1, 0.2 and 0.05 ns, which is 3 mdeg of lag. With reltol
* at 1e-5 the 1 ns step agrees with the 0.05 ns step within 0.01 ps.
.option method = gear reltol = 1e-5
.csparam measured_start = {measured_start}
.csparam stop = {stop}

* A reset puts the temperature back to the .temp of the netlist, so every point
* resets first and then sets its own. The run keeps only the measured periods,
* which the post script finds by their length.
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
foreach celsius -40 27 85
  reset
  option temp = $celsius
  tran 1n $&stop $&measured_start
  let clock = v(ckp) - v(ckn)
  let drive = v(xdut.dp) - v(xdut.dn)
  wrdata drive_{$celsius}.data clock drive
end
.endc
.end
