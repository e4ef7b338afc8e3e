v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C_sP} -140 -120 0 0 0.4 0.4 {}
T {C_pP} 80 -120 0 0 0.4 0.4 {}
T {C_sN} 300 -120 0 0 0.4 0.4 {}
T {C_pN} 520 -120 0 0 0.4 0.4 {}
T {dummies} 740 -120 0 0 0.4 0.4 {}
T {Each capacitor is 16 cap_cmim units of 625 fF in parallel, 10 pF in all.
The plus pin of a unit is its top plate on TopMetal1 and the minus pin is its bottom plate on Metal5.
The ring of 36 dummy units around the 8 x 8 active array has both plates on VSS.} -380 200 0 0 0.3 0.3 {}
N -120 -60 -120 -30 {lab=CSP_T}
N -120 30 -120 60 {lab=CSP_B}
N 100 -60 100 -30 {lab=CPP_T}
N 100 30 100 60 {lab=VSS}
N 320 -60 320 -30 {lab=CSN_T}
N 320 30 320 60 {lab=CSN_B}
N 540 -60 540 -30 {lab=CPN_T}
N 540 30 540 60 {lab=VSS}
N 760 -60 760 -30 {lab=VSS}
N 760 30 760 60 {lab=VSS}
C {devices/iopin.sym} -360 -120 0 0 {name=p1 lab=CSP_T}
C {devices/iopin.sym} -360 -80 0 0 {name=p2 lab=CSP_B}
C {devices/iopin.sym} -360 -40 0 0 {name=p3 lab=CPP_T}
C {devices/iopin.sym} -360 0 0 0 {name=p4 lab=CSN_T}
C {devices/iopin.sym} -360 40 0 0 {name=p5 lab=CSN_B}
C {devices/iopin.sym} -360 80 0 0 {name=p6 lab=CPN_T}
C {devices/iopin.sym} -360 120 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 0 {name=CSP
model=cap_cmim
w=20.36e-6
l=20.36e-6
m=16
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -60 0 1 {name=p8 lab=CSP_T}
C {devices/lab_pin.sym} -120 60 0 1 {name=p9 lab=CSP_B}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CPP
model=cap_cmim
w=20.36e-6
l=20.36e-6
m=16
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -60 0 1 {name=p10 lab=CPP_T}
C {devices/lab_pin.sym} 100 60 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CSN
model=cap_cmim
w=20.36e-6
l=20.36e-6
m=16
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -60 0 1 {name=p12 lab=CSN_T}
C {devices/lab_pin.sym} 320 60 0 1 {name=p13 lab=CSN_B}
C {sg13g2_pr/cap_cmim.sym} 540 0 0 0 {name=CPN
model=cap_cmim
w=20.36e-6
l=20.36e-6
m=16
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -60 0 1 {name=p14 lab=CPN_T}
C {devices/lab_pin.sym} 540 60 0 1 {name=p15 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=CDUM
model=cap_cmim
w=20.36e-6
l=20.36e-6
m=36
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -60 0 1 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 760 60 0 1 {name=p17 lab=VSS}
