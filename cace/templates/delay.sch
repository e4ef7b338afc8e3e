v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock to bridge input delay of both driver chains of the extracted wien_bridge, and their
difference, with the stimulus of benches/block_stimulus.sp and the measurement of benches/delay.sp.} -420 -300 0 0 0.3 0.3 {}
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
.param vdd = \{corner_vdd\}
.include CACE\{root\}/build/extracted/wien_bridge.spice

* Drive
.param f_drive = 500k
.param period = \{1 / f_drive\}
.param edge = 1n

* Settled start of benches/block_stimulus.sp
.param start_x = 0.3961
.ic v(xdut.xcore_xp) = \{start_x * vdd\} v(xdut.xcore_xn) = \{(1 - start_x) * vdd\}

* Tolerances of benches/delay.sp, which keep the delays within 0.05 ps
.option method = gear reltol = 1e-5 trtol = 1
.tran 10n \{period\}
.csparam half_vdd = \{vdd / 2\}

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

* Delays at mid-rail, each from trigger to target
meas tran p_rise trig v(ckp) val=$&half_vdd rise=1 targ v(xdut.dp) val=$&half_vdd rise=1
meas tran p_fall trig v(ckp) val=$&half_vdd fall=1 targ v(xdut.dp) val=$&half_vdd fall=1
meas tran n_rise trig v(ckn) val=$&half_vdd rise=1 targ v(xdut.dn) val=$&half_vdd rise=1
meas tran n_fall trig v(ckn) val=$&half_vdd fall=1 targ v(xdut.dn) val=$&half_vdd fall=1

* A plot of its own with a scale of one point, since wrdata would repeat a
* measured figure at every time step of the transient
setplot new
let point = 0

* Mean of rise and fall
let delay_p = (tran1.p_rise + tran1.p_fall) / 2
let delay_n = (tran1.n_rise + tran1.n_fall) / 2
let mismatch = delay_p - delay_n
let skew = abs(mismatch)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data delay_p delay_n mismatch skew
.endc
"}
