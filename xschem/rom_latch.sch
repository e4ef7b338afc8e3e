v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transparent while G is high and GB low, holding while G is low.} -320 -260 0 0 0.3 0.3 {}
N 20 -30 20 0 {lab=X}
N 20 30 20 0 {lab=X}
N 20 -90 20 -120 {lab=D}
N 20 90 20 120 {lab=D}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 -60 -60 -60 {lab=GB}
C {devices/lab_pin.sym} -60 -60 0 0 {name=p1 lab=GB}
N -20 60 -60 60 {lab=G}
C {devices/lab_pin.sym} -60 60 0 0 {name=p2 lab=G}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=p5 lab=D}
C {devices/lab_pin.sym} 20 120 0 1 {name=p6 lab=D}
N 20 0 100 0 {lab=X}
N 100 0 180 0 {lab=X}
C {devices/lab_pin.sym} 100 0 0 0 {name=p7 lab=X}
N 180 -60 180 0 {lab=X}
N 180 0 180 60 {lab=X}
N 220 -30 220 0 {lab=QB}
N 220 0 220 30 {lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=MP2
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 220 -60 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 220 90 0 1 {name=p10 lab=VSS}
C {devices/lab_pin.sym} 220 60 0 1 {name=p11 lab=VSS}
N 220 0 300 0 {lab=QB}
N 300 0 380 0 {lab=QB}
C {devices/lab_pin.sym} 300 0 0 0 {name=p12 lab=QB}
N 380 -60 380 0 {lab=QB}
N 380 0 380 60 {lab=QB}
N 420 -30 420 0 {lab=Q}
N 420 0 420 30 {lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=MP3
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 1 {name=p13 lab=VDD}
C {devices/lab_pin.sym} 420 -60 0 1 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 420 90 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=p16 lab=VSS}
N 420 0 500 0 {lab=Q}
C {devices/lab_pin.sym} 500 0 0 1 {name=p17 lab=Q}
N 700 -30 700 0 {lab=X}
N 700 30 700 0 {lab=X}
N 700 -90 700 -120 {lab=Q}
N 700 90 700 120 {lab=Q}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -60 0 0 {name=MP4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 60 0 0 {name=MN4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 -60 620 -60 {lab=G}
C {devices/lab_pin.sym} 620 -60 0 0 {name=p18 lab=G}
N 660 60 620 60 {lab=GB}
C {devices/lab_pin.sym} 620 60 0 0 {name=p19 lab=GB}
C {devices/lab_pin.sym} 700 -60 0 1 {name=p20 lab=VDD}
C {devices/lab_pin.sym} 700 60 0 1 {name=p21 lab=VSS}
C {devices/lab_pin.sym} 700 -120 0 1 {name=p22 lab=Q}
C {devices/lab_pin.sym} 700 120 0 1 {name=p23 lab=Q}
N 700 0 780 0 {lab=X}
C {devices/lab_pin.sym} 780 0 0 1 {name=p24 lab=X}
C {devices/ipin.sym} -320 -120 0 0 {name=p25 lab=D}
C {devices/ipin.sym} -320 -80 0 0 {name=p26 lab=G}
C {devices/ipin.sym} -320 -40 0 0 {name=p27 lab=GB}
C {devices/opin.sym} -320 0 0 0 {name=p28 lab=Q}
C {devices/opin.sym} -320 40 0 0 {name=p29 lab=QB}
C {devices/iopin.sym} -320 80 0 0 {name=p30 lab=VDD}
C {devices/iopin.sym} -320 120 0 0 {name=p31 lab=VSS}
