v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four inverters at minimum length, each about five times wider than the one before.
The layout draws the same widths and finger counts, so change both together.} -100 -260 0 0 0.3 0.3 {}
N -20 -60 -20 0 {lab=IN}
N -20 0 -20 60 {lab=IN}
N 20 -30 20 0 {lab=A}
N 20 0 20 30 {lab=A}
N 20 0 100 0 {lab=A}
N 100 0 180 0 {lab=A}
C {devices/lab_pin.sym} 100 0 0 0 {name=p30 lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.4u
w=3.9u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=1.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p2 lab=VDD}
C {devices/lab_pin.sym} 20 90 0 1 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=p4 lab=VSS}
N 180 -60 180 0 {lab=A}
N 180 0 180 60 {lab=A}
N 220 -30 220 0 {lab=B}
N 220 0 220 30 {lab=B}
N 220 0 300 0 {lab=B}
N 300 0 380 0 {lab=B}
C {devices/lab_pin.sym} 300 0 0 0 {name=p31 lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.4u
w=21u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2
l=0.45u
w=7u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 220 90 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=p8 lab=VSS}
N 380 -60 380 0 {lab=B}
N 380 0 380 60 {lab=B}
N 420 -30 420 0 {lab=C}
N 420 0 420 30 {lab=C}
N 420 0 500 0 {lab=C}
N 500 0 580 0 {lab=C}
C {devices/lab_pin.sym} 500 0 0 0 {name=p32 lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP3
l=0.4u
w=111u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN3
l=0.45u
w=37u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 420 -60 0 1 {name=p10 lab=VDD}
C {devices/lab_pin.sym} 420 90 0 1 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=p12 lab=VSS}
N 580 -60 580 0 {lab=C}
N 580 0 580 60 {lab=C}
N 620 -30 620 0 {lab=OUT}
N 620 0 620 30 {lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -60 0 0 {name=MP4
l=0.4u
w=600u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MN4
l=0.45u
w=200u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -90 0 1 {name=p13 lab=VDD}
C {devices/lab_pin.sym} 620 -60 0 1 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 620 90 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=p16 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=p17 lab=IN}
C {devices/lab_pin.sym} 620 0 0 1 {name=p18 lab=OUT}
C {devices/ipin.sym} -200 -80 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -200 -40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 0 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p4 lab=VSS}
