v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC of the extracted wien_core, with the drive and the virtual ground of benches/ac.py.
It writes the zero-phase frequency from the same sweep as that bench, and the phase
at f_drive as benches/sweep.sp measures it, at one corner and temperature.} -420 -300 0 0 0.3 0.3 {}
C {wien_core.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -120 -20 0 0 {name=p1 lab=dp}
C {devices/lab_pin.sym} -120 20 0 0 {name=p2 lab=dn}
C {devices/lab_pin.sym} 120 -20 0 1 {name=p3 lab=outp}
C {devices/lab_pin.sym} 120 20 0 1 {name=p4 lab=outn}
C {devices/gnd.sym} 0 120 0 0 {name=l1 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=vdrivep value="dc \{vdd / 2\} ac 0.5"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=p5 lab=dp}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=vdriven value="dc \{vdd / 2\} ac -0.5"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=p6 lab=dn}
C {devices/gnd.sym} -400 30 0 0 {name=l3 lab=0}
C {devices/vsource.sym} 300 0 0 0 {name=voutp value="dc \{vdd / 2\}"}
C {devices/lab_pin.sym} 300 -30 0 1 {name=p7 lab=outp}
C {devices/gnd.sym} 300 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=voutn value="dc \{vdd / 2\}"}
C {devices/lab_pin.sym} 400 -30 0 1 {name=p8 lab=outn}
C {devices/gnd.sym} 400 30 0 0 {name=l5 lab=0}
C {devices/code_shown.sym} -420 200 0 0 {name=measure only_toplevel=false value="
.include CACE\{templates\}/corners/CACE\{corner\}.spice
.include CACE\{root\}/build/extracted/wien_core.spice
.param vdd = \{corner_vdd\}

* ngspice counts a source's current from its plus node through the source, so
* i(voutp) is the current that the bridge delivers into OUTP.
.control
set num_threads = 1
set wr_singlescale

* Extracted netlist only
let extracted = `head -n 1 CACE\{root\}/build/extracted/wien_core.spice | grep -c ', extracted by '`
if extracted = 0
  echo cace: build/extracted/wien_core.spice is not the netlist that signoff extract writes
  quit 1
end

option temp = CACE\{temperature\}

* Zero-phase frequency
ac dec 400 100k 3meg
let phase_sweep = 180 / pi * ph((i(voutp) - i(voutn)) / (v(dp) - v(dn)))
meas ac f0_sweep when phase_sweep = 0

* Phase at f_drive
ac lin 1 500k 500k
let phase = 180 / pi * ph((i(voutp) - i(voutn)) / (v(dp) - v(dn)))
let f0 = ac1.f0_sweep

wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data f0 phase
.endc
"}
