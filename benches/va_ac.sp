* va_ac: the Verilog-A model against the extracted wien_core at f_drive over temperature

* Extracted core, ideal drive
xdut dp dn outp outn 0 wien_core
vdrivep dp 0 dc {vdd/2} ac 0.5
vdriven dn 0 dc {vdd/2} ac -0.5
voutp outp 0 dc {vdd/2}
voutn outn 0 dc {vdd/2}

* The model's bridge, on the same drive
.model wien_core_va wien_core
ncore dp dn core_outp core_outn 0 wien_core_va
vcore_outp core_outp 0 dc {vdd/2}
vcore_outn core_outn 0 dc {vdd/2}

* The whole model, with its clocks at the threshold and driven in antiphase
.model wien_bridge_va wien_bridge
nmodel ckp ckn model_outp model_outn vdd 0 wien_bridge_va
vdd vdd 0 {vdd}
vckp ckp 0 dc {vdd/2} ac 0.5
vckn ckn 0 dc {vdd/2} ac -0.5
vmodel_outp model_outp 0 dc {vdd/2}
vmodel_outn model_outn 0 dc {vdd/2}

* A reset puts the temperature back to the .temp of the netlist, so every point
* resets first and then sets its own.
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
unset appendwrite
foreach celsius -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 85
  reset
  option temp = $celsius
  ac lin 1 500k 500k
  let temp_c = $celsius
  let block = 180 / pi * ph((i(voutp) - i(voutn)) / (v(dp) - v(dn)))
  let core = 180 / pi * ph((i(vcore_outp) - i(vcore_outn)) / (v(dp) - v(dn)))
  let model = 180 / pi * ph((i(vmodel_outp) - i(vmodel_outn)) / (v(ckp) - v(ckn)))
  wrdata va_ac.data temp_c block core model
  set appendwrite
  unset wr_vecnames
end
.endc
.end
