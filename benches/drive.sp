* drive: phase lag of the wien_bridge drive at -40, 27 and 85 C

* Periods
.param f_drive = 500k
.param period = {1 / f_drive}
.param edge = 1n
.param settle_periods = 1
.param measured_periods = 1
.param measured_start = {settle_periods * period}
.param stop = {(settle_periods + measured_periods) * period}

xdut ckp ckn outp outn vdd 0 wien_bridge
vdd vdd 0 {vdd}

* Complementary clocks
vckp ckp 0 pulse(0 {vdd} 0 {edge} {edge} {period / 2 - edge} {period})
vckn ckn 0 pulse({vdd} 0 0 {edge} {edge} {period / 2 - edge} {period})

* Outputs at the virtual ground
voutp outp 0 dc {vdd / 2}
voutn outn 0 dc {vdd / 2}

* Settled start, as in the power bench
.param start_x = 0.3961
.ic v(xdut.xcore.xp) = {start_x * vdd} v(xdut.xcore.xn) = {(1 - start_x) * vdd}

* At ngspice's default reltol of 1e-3 the crossings of the drive moved by up to 10 ps
* between maximum steps of 1, 0.2 and 0.05 ns, which is 2 mdeg of lag. With reltol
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
