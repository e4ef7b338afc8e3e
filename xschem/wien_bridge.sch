v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The drivers feed the bridge core at DP and DN. OUTP and OUTN go to the virtual ground of the first integrator.
The layout labels DP, DN, XP and XN in the top cell, so benches can probe them on the extracted block.} -420 200 0 0 0.3 0.3 {}
N -160 -20 -200 -20 {lab=CKP}
N -160 20 -200 20 {lab=CKN}
N 40 -20 80 -20 {lab=DP}
N 40 20 80 20 {lab=DN}
N -60 -120 -60 -80 {lab=VDD}
N -60 80 -60 120 {lab=VSS}
N 240 -20 200 -20 {lab=DP}
N 240 20 200 20 {lab=DN}
N 440 -20 480 -20 {lab=OUTP}
N 440 20 480 20 {lab=OUTN}
N 340 80 340 120 {lab=VSS}
C {devices/ipin.sym} -400 -80 0 0 {name=p1 lab=CKP}
C {devices/ipin.sym} -400 -40 0 0 {name=p2 lab=CKN}
C {devices/opin.sym} -400 0 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 40 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 120 0 0 {name=p6 lab=VSS}
C {driver_pair.sym} -60 0 0 0 {name=xdrive}
C {devices/lab_pin.sym} -200 -20 0 0 {name=p7 lab=CKP}
C {devices/lab_pin.sym} -200 20 0 0 {name=p8 lab=CKN}
C {devices/lab_pin.sym} 80 -20 0 1 {name=p9 lab=DP}
C {devices/lab_pin.sym} 80 20 0 1 {name=p10 lab=DN}
C {devices/lab_pin.sym} -60 -120 0 1 {name=p11 lab=VDD}
C {devices/lab_pin.sym} -60 120 0 1 {name=p12 lab=VSS}
C {wien_core.sym} 340 0 0 0 {name=xcore}
C {devices/lab_pin.sym} 200 -20 0 0 {name=p13 lab=DP}
C {devices/lab_pin.sym} 200 20 0 0 {name=p14 lab=DN}
C {devices/lab_pin.sym} 480 -20 0 1 {name=p15 lab=OUTP}
C {devices/lab_pin.sym} 480 20 0 1 {name=p16 lab=OUTN}
C {devices/lab_pin.sym} 340 120 0 1 {name=p17 lab=VSS}
