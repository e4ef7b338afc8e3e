v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -60 -80 -60 {lab=CK}
C {devices/lab_pin.sym} -80 -60 0 0 {name=p1 lab=CK}
N -20 -60 -20 0 {lab=CK}
N 20 30 20 80 {lab=BL[7]}
C {devices/lab_pin.sym} 20 80 0 1 {name=p2 lab=BL[7]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP7
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=p4 lab=VDD}
N -20 -60 180 -60 {lab=CK}
N 180 -60 180 0 {lab=CK}
N 220 30 220 80 {lab=BL[6]}
C {devices/lab_pin.sym} 220 80 0 1 {name=p5 lab=BL[6]}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP6
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=p7 lab=VDD}
N 180 -60 380 -60 {lab=CK}
N 380 -60 380 0 {lab=CK}
N 420 30 420 80 {lab=BL[5]}
C {devices/lab_pin.sym} 420 80 0 1 {name=p8 lab=BL[5]}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p9 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=p10 lab=VDD}
N 380 -60 580 -60 {lab=CK}
N 580 -60 580 0 {lab=CK}
N 620 30 620 80 {lab=BL[4]}
C {devices/lab_pin.sym} 620 80 0 1 {name=p11 lab=BL[4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p12 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=p13 lab=VDD}
N 580 -60 780 -60 {lab=CK}
N 780 -60 780 0 {lab=CK}
N 820 30 820 80 {lab=BL[3]}
C {devices/lab_pin.sym} 820 80 0 1 {name=p14 lab=BL[3]}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p15 lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=p16 lab=VDD}
N 780 -60 980 -60 {lab=CK}
N 980 -60 980 0 {lab=CK}
N 1020 30 1020 80 {lab=BL[2]}
C {devices/lab_pin.sym} 1020 80 0 1 {name=p17 lab=BL[2]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=p18 lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=p19 lab=VDD}
N 980 -60 1180 -60 {lab=CK}
N 1180 -60 1180 0 {lab=CK}
N 1220 30 1220 80 {lab=BL[1]}
C {devices/lab_pin.sym} 1220 80 0 1 {name=p20 lab=BL[1]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p21 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p22 lab=VDD}
N 1180 -60 1380 -60 {lab=CK}
N 1380 -60 1380 0 {lab=CK}
N 1420 30 1420 80 {lab=BL[0]}
C {devices/lab_pin.sym} 1420 80 0 1 {name=p23 lab=BL[0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP0
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p25 lab=VDD}
C {devices/iopin.sym} -360 -60 0 0 {name=p26 lab=BL[7:0]}
C {devices/ipin.sym} -360 -20 0 0 {name=p27 lab=CK}
C {devices/iopin.sym} -360 20 0 0 {name=p28 lab=VDD}
