v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 0 {lab=BL[7]}
N 20 30 20 0 {lab=BL[7]}
N 20 -90 20 -120 {lab=S[3]}
N 20 90 20 120 {lab=S[3]}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP1_3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN1_3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 -60 -60 -60 {lab=SELB}
C {devices/lab_pin.sym} -60 -60 0 0 {name=p1 lab=SELB}
N -20 60 -60 60 {lab=SEL}
C {devices/lab_pin.sym} -60 60 0 0 {name=p2 lab=SEL}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p3 lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=p4 lab=VSS}
N 260 -30 260 0 {lab=BL[6]}
N 260 30 260 0 {lab=BL[6]}
N 260 -90 260 -120 {lab=S[3]}
N 260 90 260 120 {lab=S[3]}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -60 0 0 {name=MP0_3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=MN0_3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -60 180 -60 {lab=SEL}
C {devices/lab_pin.sym} 180 -60 0 0 {name=p5 lab=SEL}
N 220 60 180 60 {lab=SELB}
C {devices/lab_pin.sym} 180 60 0 0 {name=p6 lab=SELB}
C {devices/lab_pin.sym} 260 -60 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 260 60 0 1 {name=p8 lab=VSS}
N 20 0 100 0 {lab=BL[7]}
C {devices/lab_pin.sym} 100 0 0 1 {name=p9 lab=BL[7]}
N 260 0 340 0 {lab=BL[6]}
C {devices/lab_pin.sym} 340 0 0 1 {name=p10 lab=BL[6]}
N 20 -120 260 -120 {lab=S[3]}
N 260 -120 320 -120 {lab=S[3]}
C {devices/lab_pin.sym} 320 -120 0 1 {name=p11 lab=S[3]}
N 20 120 260 120 {lab=S[3]}
N 260 120 320 120 {lab=S[3]}
C {devices/lab_pin.sym} 320 120 0 1 {name=p12 lab=S[3]}
N 580 -30 580 0 {lab=BL[5]}
N 580 30 580 0 {lab=BL[5]}
N 580 -90 580 -120 {lab=S[2]}
N 580 90 580 120 {lab=S[2]}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -60 0 0 {name=MP1_2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 60 0 0 {name=MN1_2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 -60 500 -60 {lab=SELB}
C {devices/lab_pin.sym} 500 -60 0 0 {name=p13 lab=SELB}
N 540 60 500 60 {lab=SEL}
C {devices/lab_pin.sym} 500 60 0 0 {name=p14 lab=SEL}
C {devices/lab_pin.sym} 580 -60 0 1 {name=p15 lab=VDD}
C {devices/lab_pin.sym} 580 60 0 1 {name=p16 lab=VSS}
N 820 -30 820 0 {lab=BL[4]}
N 820 30 820 0 {lab=BL[4]}
N 820 -90 820 -120 {lab=S[2]}
N 820 90 820 120 {lab=S[2]}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -60 0 0 {name=MP0_2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 60 0 0 {name=MN0_2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 -60 740 -60 {lab=SEL}
C {devices/lab_pin.sym} 740 -60 0 0 {name=p17 lab=SEL}
N 780 60 740 60 {lab=SELB}
C {devices/lab_pin.sym} 740 60 0 0 {name=p18 lab=SELB}
C {devices/lab_pin.sym} 820 -60 0 1 {name=p19 lab=VDD}
C {devices/lab_pin.sym} 820 60 0 1 {name=p20 lab=VSS}
N 580 0 660 0 {lab=BL[5]}
C {devices/lab_pin.sym} 660 0 0 1 {name=p21 lab=BL[5]}
N 820 0 900 0 {lab=BL[4]}
C {devices/lab_pin.sym} 900 0 0 1 {name=p22 lab=BL[4]}
N 580 -120 820 -120 {lab=S[2]}
N 820 -120 880 -120 {lab=S[2]}
C {devices/lab_pin.sym} 880 -120 0 1 {name=p23 lab=S[2]}
N 580 120 820 120 {lab=S[2]}
N 820 120 880 120 {lab=S[2]}
C {devices/lab_pin.sym} 880 120 0 1 {name=p24 lab=S[2]}
N 1140 -30 1140 0 {lab=BL[3]}
N 1140 30 1140 0 {lab=BL[3]}
N 1140 -90 1140 -120 {lab=S[1]}
N 1140 90 1140 120 {lab=S[1]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -60 0 0 {name=MP1_1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 60 0 0 {name=MN1_1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1100 -60 1060 -60 {lab=SELB}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=p25 lab=SELB}
N 1100 60 1060 60 {lab=SEL}
C {devices/lab_pin.sym} 1060 60 0 0 {name=p26 lab=SEL}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=p27 lab=VDD}
C {devices/lab_pin.sym} 1140 60 0 1 {name=p28 lab=VSS}
N 1380 -30 1380 0 {lab=BL[2]}
N 1380 30 1380 0 {lab=BL[2]}
N 1380 -90 1380 -120 {lab=S[1]}
N 1380 90 1380 120 {lab=S[1]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -60 0 0 {name=MP0_1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 60 0 0 {name=MN0_1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 -60 1300 -60 {lab=SEL}
C {devices/lab_pin.sym} 1300 -60 0 0 {name=p29 lab=SEL}
N 1340 60 1300 60 {lab=SELB}
C {devices/lab_pin.sym} 1300 60 0 0 {name=p30 lab=SELB}
C {devices/lab_pin.sym} 1380 -60 0 1 {name=p31 lab=VDD}
C {devices/lab_pin.sym} 1380 60 0 1 {name=p32 lab=VSS}
N 1140 0 1220 0 {lab=BL[3]}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p33 lab=BL[3]}
N 1380 0 1460 0 {lab=BL[2]}
C {devices/lab_pin.sym} 1460 0 0 1 {name=p34 lab=BL[2]}
N 1140 -120 1380 -120 {lab=S[1]}
N 1380 -120 1440 -120 {lab=S[1]}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=p35 lab=S[1]}
N 1140 120 1380 120 {lab=S[1]}
N 1380 120 1440 120 {lab=S[1]}
C {devices/lab_pin.sym} 1440 120 0 1 {name=p36 lab=S[1]}
N 1700 -30 1700 0 {lab=BL[1]}
N 1700 30 1700 0 {lab=BL[1]}
N 1700 -90 1700 -120 {lab=S[0]}
N 1700 90 1700 120 {lab=S[0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -60 0 0 {name=MP1_0
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 60 0 0 {name=MN1_0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 -60 1620 -60 {lab=SELB}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=p37 lab=SELB}
N 1660 60 1620 60 {lab=SEL}
C {devices/lab_pin.sym} 1620 60 0 0 {name=p38 lab=SEL}
C {devices/lab_pin.sym} 1700 -60 0 1 {name=p39 lab=VDD}
C {devices/lab_pin.sym} 1700 60 0 1 {name=p40 lab=VSS}
N 1940 -30 1940 0 {lab=BL[0]}
N 1940 30 1940 0 {lab=BL[0]}
N 1940 -90 1940 -120 {lab=S[0]}
N 1940 90 1940 120 {lab=S[0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -60 0 0 {name=MP0_0
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 60 0 0 {name=MN0_0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1900 -60 1860 -60 {lab=SEL}
C {devices/lab_pin.sym} 1860 -60 0 0 {name=p41 lab=SEL}
N 1900 60 1860 60 {lab=SELB}
C {devices/lab_pin.sym} 1860 60 0 0 {name=p42 lab=SELB}
C {devices/lab_pin.sym} 1940 -60 0 1 {name=p43 lab=VDD}
C {devices/lab_pin.sym} 1940 60 0 1 {name=p44 lab=VSS}
N 1700 0 1780 0 {lab=BL[1]}
C {devices/lab_pin.sym} 1780 0 0 1 {name=p45 lab=BL[1]}
N 1940 0 2020 0 {lab=BL[0]}
C {devices/lab_pin.sym} 2020 0 0 1 {name=p46 lab=BL[0]}
N 1700 -120 1940 -120 {lab=S[0]}
N 1940 -120 2000 -120 {lab=S[0]}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=p47 lab=S[0]}
N 1700 120 1940 120 {lab=S[0]}
N 1940 120 2000 120 {lab=S[0]}
C {devices/lab_pin.sym} 2000 120 0 1 {name=p48 lab=S[0]}
C {devices/iopin.sym} -440 -120 0 0 {name=p49 lab=BL[7:0]}
C {devices/iopin.sym} -440 -80 0 0 {name=p50 lab=S[3:0]}
C {devices/ipin.sym} -440 -40 0 0 {name=p51 lab=SEL}
C {devices/ipin.sym} -440 0 0 0 {name=p52 lab=SELB}
C {devices/iopin.sym} -440 40 0 0 {name=p53 lab=VDD}
C {devices/iopin.sym} -440 80 0 0 {name=p54 lab=VSS}
