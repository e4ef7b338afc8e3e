* va: the Verilog-A model and the extracted wien_bridge on the same clocks at -40, 27 and 85 C

.include block_stimulus.sp

* Model, on the block's clocks and supply
* Its inner nodes are left at their operating point, which after four settling
* periods costs about 0.04 mdeg.
.model wien_bridge_va wien_bridge
nmodel ckp ckn model_outp model_outn vdd 0 wien_bridge_va
vmodel_outp model_outp 0 dc {vdd / 2}
vmodel_outn model_outn 0 dc {vdd / 2}

* Periods
.param settle_periods = 4
.param measured_periods = 2
.param measured_start = {settle_periods * period}
.param stop = {(settle_periods + measured_periods) * period}

* The drive deck's tolerance, so that the block sees the same drive in both. KLU
* factors the model's inner nodes much faster than ngspice's own solver, and at
* 27 C the deck took 198 s with it against 403 s without, for the same phases
* within 1e-8 degrees.
.option method = gear reltol = 1e-5 klu
.csparam measured_start = {measured_start}
.csparam stop = {stop}

* A reset puts the temperature back to the .temp of the netlist, so every point
* resets first and then sets its own. The run keeps only the measured periods,
* which the bench finds by their length.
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
  let block = i(voutp) - i(voutn)
  let model = i(vmodel_outp) - i(vmodel_outn)
  wrdata va_{$celsius}.data clock block model
end
.endc
.end
