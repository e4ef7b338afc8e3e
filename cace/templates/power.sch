v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Average supply current of the extracted wien_bridge over the third drive period, with the
second as a check of settling, from the stimulus of benches/block_stimulus.sp and the windows of benches/power.sp.
The supply is the corner's own unless the parameter sets the condition vdd.} -420 -300 0 0 0.3 0.3 {}
C {wien_bridge.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p1 lab=ckp}
C {devices/lab_pin.sym} -140 20 0 0 {name=p2 lab=ckn}
C {devices/lab_pin.sym} 140 -20 0 1 {name=p3 lab=outp}
C {devices/lab_pin.sym} 140 20 0 1 {name=p4 lab=outn}
C {devices/lab_pin.sym} 0 -120 0 0 {name=p5 lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} -500 -30 0 0 {name=p6 lab=vdd}
C {devices/gnd.sym} -500 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=vckp value="pulse(0 \{vdd\} 0 \{edge\} \{edge\} \{period / 2 - edge\} \{period\})"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=p7 lab=ckp}
C {devices/gnd.sym} -400 30 0 0 {name=l3 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=vckn value="pulse(\{vdd\} 0 0 \{edge\} \{edge\} \{period / 2 - edge\} \{period\})"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=p8 lab=ckn}
C {devices/gnd.sym} -300 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 300 0 0 0 {name=voutp value="dc \{vdd / 2\}"}
C {devices/lab_pin.sym} 300 -30 0 1 {name=p9 lab=outp}
C {devices/gnd.sym} 300 30 0 0 {name=l5 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=voutn value="dc \{vdd / 2\}"}
C {devices/lab_pin.sym} 400 -30 0 1 {name=p10 lab=outn}
C {devices/gnd.sym} 400 30 0 0 {name=l6 lab=0}
C {devices/code_shown.sym} -420 200 0 0 {name=measure only_toplevel=false value="
.include CACE\{templates\}/corners/CACE\{corner\}.spice
.param vdd = \{CACE\{vdd=corner_vdd\}\}
.include CACE\{root\}/build/extracted/wien_bridge.spice

* Drive
.param f_drive = 500k
.param period = \{1 / f_drive\}
.param edge = 1n

* Settled start of benches/block_stimulus.sp
.param start_x = 0.3961
.ic v(xdut.xcore_xp) = \{start_x * vdd\} v(xdut.xcore_xn) = \{(1 - start_x) * vdd\}

* Gear, since the trapezoidal rule rings at the edges and reads 1 to 2 % high
.option method = gear
.tran 1n \{3 * period\}
.csparam previous_start = \{period\}
.csparam measured_start = \{2 * period\}
.csparam stop = \{3 * period\}

.control
set num_threads = 1
set wr_singlescale

* Extracted netlist only
let extracted = `head -n 1 CACE\{root\}/build/extracted/wien_bridge.spice | grep -c ', extracted by '`
if extracted = 0
  echo cace: build/extracted/wien_bridge.spice is not the netlist that signoff extract writes
  quit 1
end

run
meas tran i_previous avg i(vdd) from=$&previous_start to=$&measured_start
meas tran i_measured avg i(vdd) from=$&measured_start to=$&stop

* A plot of its own with a scale of one point, since wrdata would repeat a
* measured figure at every time step of the transient
setplot new
let point = 0

* ngspice counts a source's current from its plus node through the source, so
* i(vdd) is negative.
let idd = -tran1.i_measured
let idd_previous = -tran1.i_previous
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data idd idd_previous
.endc
"}
