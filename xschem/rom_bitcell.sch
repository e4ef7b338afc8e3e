v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -80 {lab=D}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p1 lab=D}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 0 -80 0 {lab=WL}
C {devices/lab_pin.sym} -80 0 0 0 {name=p2 lab=WL}
C {devices/lab_pin.sym} 20 30 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
C {devices/iopin.sym} -240 -40 0 0 {name=p5 lab=D}
C {devices/ipin.sym} -240 0 0 0 {name=p6 lab=WL}
C {devices/iopin.sym} -240 40 0 0 {name=p7 lab=VSS}
