v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The two chains are the same cell. The layout mirrors the N chain about the block's axis.} -200 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -80 0 0 {name=p1 lab=CKP}
C {devices/ipin.sym} -300 -40 0 0 {name=p2 lab=CKN}
C {devices/opin.sym} -300 0 0 0 {name=p3 lab=DP}
C {devices/opin.sym} -300 40 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p6 lab=VSS}
C {driver_chain.sym} 0 -100 0 0 {name=xp}
C {devices/lab_pin.sym} -80 -100 0 0 {name=p7 lab=CKP}
C {devices/lab_pin.sym} 80 -100 0 1 {name=p8 lab=DP}
C {devices/lab_pin.sym} 0 -160 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 0 -40 0 1 {name=p10 lab=VSS}
C {driver_chain.sym} 0 100 0 0 {name=xn}
C {devices/lab_pin.sym} -80 100 0 0 {name=p11 lab=CKN}
C {devices/lab_pin.sym} 80 100 0 1 {name=p12 lab=DN}
C {devices/lab_pin.sym} 0 40 0 1 {name=p13 lab=VDD}
C {devices/lab_pin.sym} 0 160 0 1 {name=p14 lab=VSS}
