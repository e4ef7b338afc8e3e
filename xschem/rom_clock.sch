v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -60 -20 0 {lab=CLK}
N -20 0 -20 60 {lab=CLK}
C {devices/lab_pin.sym} -20 0 0 0 {name=p1 lab=CLK}
N 20 -30 20 0 {lab=CKB}
N 20 0 20 30 {lab=CKB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p2 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=p5 lab=VSS}
N 20 0 100 0 {lab=CKB}
N 100 0 180 0 {lab=CKB}
C {devices/lab_pin.sym} 100 0 0 0 {name=p6 lab=CKB}
N 180 -60 180 0 {lab=CKB}
N 180 0 180 60 {lab=CKB}
N 220 -30 220 0 {lab=CK}
N 220 0 220 30 {lab=CK}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 220 90 0 1 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=p11 lab=CK}
C {devices/ipin.sym} -240 -80 0 0 {name=p12 lab=CLK}
C {devices/opin.sym} -240 -40 0 0 {name=p13 lab=CKB}
C {devices/opin.sym} -240 0 0 0 {name=p14 lab=CK}
C {devices/iopin.sym} -240 40 0 0 {name=p15 lab=VDD}
C {devices/iopin.sym} -240 80 0 0 {name=p16 lab=VSS}
