v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 0 {lab=S[3]}
N 20 0 -60 0 {lab=S[3]}
C {devices/lab_pin.sym} -60 0 0 0 {name=p1 lab=S[3]}
N 20 0 140 0 {lab=S[3]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MK3
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -60 -60 -60 {lab=SO[3]}
C {devices/lab_pin.sym} -60 -60 0 0 {name=p2 lab=SO[3]}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p4 lab=VDD}
N 140 -60 140 0 {lab=S[3]}
N 140 0 140 60 {lab=S[3]}
N 180 -30 180 0 {lab=SO[3]}
N 180 0 180 30 {lab=SO[3]}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -60 0 0 {name=MP3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 60 0 0 {name=MN3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -90 0 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 180 -60 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 180 90 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 180 60 0 1 {name=p8 lab=VSS}
N 180 0 260 0 {lab=SO[3]}
C {devices/lab_pin.sym} 260 0 0 1 {name=p9 lab=SO[3]}
N 500 -30 500 0 {lab=S[2]}
N 500 0 420 0 {lab=S[2]}
C {devices/lab_pin.sym} 420 0 0 0 {name=p10 lab=S[2]}
N 500 0 620 0 {lab=S[2]}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -60 0 0 {name=MK2
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 -60 420 -60 {lab=SO[2]}
C {devices/lab_pin.sym} 420 -60 0 0 {name=p11 lab=SO[2]}
C {devices/lab_pin.sym} 500 -90 0 1 {name=p12 lab=VDD}
C {devices/lab_pin.sym} 500 -60 0 1 {name=p13 lab=VDD}
N 620 -60 620 0 {lab=S[2]}
N 620 0 620 60 {lab=S[2]}
N 660 -30 660 0 {lab=SO[2]}
N 660 0 660 30 {lab=SO[2]}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -60 0 0 {name=MP2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 60 0 0 {name=MN2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -90 0 1 {name=p14 lab=VDD}
C {devices/lab_pin.sym} 660 -60 0 1 {name=p15 lab=VDD}
C {devices/lab_pin.sym} 660 90 0 1 {name=p16 lab=VSS}
C {devices/lab_pin.sym} 660 60 0 1 {name=p17 lab=VSS}
N 660 0 740 0 {lab=SO[2]}
C {devices/lab_pin.sym} 740 0 0 1 {name=p18 lab=SO[2]}
N 980 -30 980 0 {lab=S[1]}
N 980 0 900 0 {lab=S[1]}
C {devices/lab_pin.sym} 900 0 0 0 {name=p19 lab=S[1]}
N 980 0 1100 0 {lab=S[1]}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -60 0 0 {name=MK1
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 -60 900 -60 {lab=SO[1]}
C {devices/lab_pin.sym} 900 -60 0 0 {name=p20 lab=SO[1]}
C {devices/lab_pin.sym} 980 -90 0 1 {name=p21 lab=VDD}
C {devices/lab_pin.sym} 980 -60 0 1 {name=p22 lab=VDD}
N 1100 -60 1100 0 {lab=S[1]}
N 1100 0 1100 60 {lab=S[1]}
N 1140 -30 1140 0 {lab=SO[1]}
N 1140 0 1140 30 {lab=SO[1]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -60 0 0 {name=MP1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 60 0 0 {name=MN1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -90 0 1 {name=p23 lab=VDD}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 1140 90 0 1 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 1140 60 0 1 {name=p26 lab=VSS}
N 1140 0 1220 0 {lab=SO[1]}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p27 lab=SO[1]}
N 1460 -30 1460 0 {lab=S[0]}
N 1460 0 1380 0 {lab=S[0]}
C {devices/lab_pin.sym} 1380 0 0 0 {name=p28 lab=S[0]}
N 1460 0 1580 0 {lab=S[0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -60 0 0 {name=MK0
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 -60 1380 -60 {lab=SO[0]}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=p29 lab=SO[0]}
C {devices/lab_pin.sym} 1460 -90 0 1 {name=p30 lab=VDD}
C {devices/lab_pin.sym} 1460 -60 0 1 {name=p31 lab=VDD}
N 1580 -60 1580 0 {lab=S[0]}
N 1580 0 1580 60 {lab=S[0]}
N 1620 -30 1620 0 {lab=SO[0]}
N 1620 0 1620 30 {lab=SO[0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -60 0 0 {name=MP0
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 60 0 0 {name=MN0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=p32 lab=VDD}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=p33 lab=VDD}
C {devices/lab_pin.sym} 1620 90 0 1 {name=p34 lab=VSS}
C {devices/lab_pin.sym} 1620 60 0 1 {name=p35 lab=VSS}
N 1620 0 1700 0 {lab=SO[0]}
C {devices/lab_pin.sym} 1700 0 0 1 {name=p36 lab=SO[0]}
C {devices/iopin.sym} -440 -60 0 0 {name=p37 lab=S[3:0]}
C {devices/opin.sym} -440 -20 0 0 {name=p38 lab=SO[3:0]}
C {devices/iopin.sym} -440 20 0 0 {name=p39 lab=VDD}
C {devices/iopin.sym} -440 60 0 0 {name=p40 lab=VSS}
