* Stimulus of wien_bridge, which the power, delay, drive and summed decks include

* Drive
.param f_drive = 500k
.param period = {1 / f_drive}
.param edge = 1n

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

* Settled start
* Each period begins as CKP rises, when XP and XN stand at these fractions of VDD
* in the periodic steady state at tt. The .ic holds them through the operating
* point only, so C_p starts with the right charge. MP and MN are left at DP and DN,
* 6 % of VDD from their steady state, because the top cell labels XP and XN but
* not MP and MN. That error dies away within the settling period.
.param start_x = 0.3961
.ic v(xdut.xcore.xp) = {start_x * vdd} v(xdut.xcore.xn) = {(1 - start_x) * vdd}
