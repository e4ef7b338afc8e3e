v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_sP} -140 -120 0 0 0.4 0.4 {}
T {R_pP} 80 -120 0 0 0.4 0.4 {}
T {R_sN} 300 -120 0 0 0.4 0.4 {}
T {R_pN} 520 -120 0 0 0.4 0.4 {}
T {dummies} 740 -120 0 0 0.4 0.4 {}
T {Each resistor is 8 rppd units in series, about 4 kOhm each and 32 kOhm in all.
Unit k of a chain runs from node k-1 to node k, so RSP[1] starts at RSP_A.
The layout places one dummy at each end of both rows. All their terminals are on VSS.} -380 240 0 0 0.3 0.3 {}
N -120 -60 -120 -30 {lab=RSP_A,sp[1..7]}
N -120 30 -120 60 {lab=sp[1..7],RSP_B}
N 100 -60 100 -30 {lab=RPP_A,pp[1..7]}
N 100 30 100 60 {lab=pp[1..7],RPP_B}
N 320 -60 320 -30 {lab=RSN_A,sn[1..7]}
N 320 30 320 60 {lab=sn[1..7],RSN_B}
N 540 -60 540 -30 {lab=RPN_A,pn[1..7]}
N 540 30 540 60 {lab=pn[1..7],RPN_B}
N 760 -60 760 -30 {lab=VSS}
N 760 30 760 60 {lab=VSS}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=RSP_A}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=RSP_B}
C {devices/iopin.sym} -360 -80 0 0 {name=p3 lab=RPP_A}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=RPP_B}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=RSN_A}
C {devices/iopin.sym} -360 40 0 0 {name=p6 lab=RSN_B}
C {devices/iopin.sym} -360 80 0 0 {name=p7 lab=RPN_A}
C {devices/iopin.sym} -360 120 0 0 {name=p8 lab=RPN_B}
C {devices/iopin.sym} -360 160 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/rppd.sym} -120 0 0 0 {name=RSP[1:8]
w=2e-6
l=30.59e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -120 -60 0 1 {name=p10 lab=RSP_A,sp[1..7]}
C {devices/lab_pin.sym} -120 60 0 1 {name=p11 lab=sp[1..7],RSP_B}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RPP[1:8]
w=2e-6
l=30.59e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 -60 0 1 {name=p12 lab=RPP_A,pp[1..7]}
C {devices/lab_pin.sym} 100 60 0 1 {name=p13 lab=pp[1..7],RPP_B}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RSN[1:8]
w=2e-6
l=30.59e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -60 0 1 {name=p14 lab=RSN_A,sn[1..7]}
C {devices/lab_pin.sym} 320 60 0 1 {name=p15 lab=sn[1..7],RSN_B}
C {sg13g2_pr/rppd.sym} 540 0 0 0 {name=RPN[1:8]
w=2e-6
l=30.59e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 540 -60 0 1 {name=p16 lab=RPN_A,pn[1..7]}
C {devices/lab_pin.sym} 540 60 0 1 {name=p17 lab=pn[1..7],RPN_B}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=DUM[1:4]
w=2e-6
l=30.59e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 760 -60 0 1 {name=p18 lab=VSS}
C {devices/lab_pin.sym} 760 60 0 1 {name=p19 lab=VSS}
