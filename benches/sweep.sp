* sweep: phase of the wien_core output currents at f_drive against temperature

xdut dp dn outp outn 0 wien_core
vdrivep dp 0 dc {vdd/2} ac 0.5
vdriven dn 0 dc {vdd/2} ac -0.5

* ngspice counts a source's current from its plus node through the source, so
* i(voutp) is the current that the bridge delivers into OUTP.
voutp outp 0 dc {vdd/2}
voutn outn 0 dc {vdd/2}

* A reset puts the temperature back to the .temp of the netlist, and a temperature
* set before it is lost, so every point resets first and then sets its own.
* The first point writes sweep.data afresh with a heading, the others append a row.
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
  let phase_deg = 180 / pi * ph((i(voutp) - i(voutn)) / (v(dp) - v(dn)))
  print phase_deg
  wrdata sweep.data temp_c phase_deg
  set appendwrite
  unset wr_vecnames
end
.endc
.end
