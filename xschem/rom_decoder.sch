v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -210 20 -180 {lab=NB_7}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=MP1_7
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -20 -240 -60 -240 {lab=CK}
C {devices/lab_pin.sym} -60 -240 0 0 {name=p1 lab=CK}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p2 lab=VDD}
C {devices/lab_pin.sym} 20 -240 0 1 {name=p3 lab=VDD}
N 220 -210 220 -180 {lab=NB_7}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MP2_7
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 180 -240 140 -240 {lab=A[1]}
C {devices/lab_pin.sym} 140 -240 0 0 {name=p4 lab=A[1]}
C {devices/lab_pin.sym} 220 -270 0 1 {name=p5 lab=VDD}
C {devices/lab_pin.sym} 220 -240 0 1 {name=p6 lab=VDD}
N 420 -210 420 -180 {lab=NB_7}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 0 {name=MP3_7
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 380 -240 340 -240 {lab=A[2]}
C {devices/lab_pin.sym} 340 -240 0 0 {name=p7 lab=A[2]}
C {devices/lab_pin.sym} 420 -270 0 1 {name=p8 lab=VDD}
C {devices/lab_pin.sym} 420 -240 0 1 {name=p9 lab=VDD}
N 620 -210 620 -180 {lab=NB_7}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -240 0 0 {name=MP4_7
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 580 -240 540 -240 {lab=A[3]}
C {devices/lab_pin.sym} 540 -240 0 0 {name=p10 lab=A[3]}
C {devices/lab_pin.sym} 620 -270 0 1 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 620 -240 0 1 {name=p12 lab=VDD}
N 20 -180 220 -180 {lab=NB_7}
N 220 -180 300 -180 {lab=NB_7}
N 300 -180 420 -180 {lab=NB_7}
N 420 -180 520 -180 {lab=NB_7}
N 520 -180 620 -180 {lab=NB_7}
C {devices/lab_pin.sym} 520 -180 0 0 {name=p13 lab=NB_7}
N 20 150 20 110 {lab=#net1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MN1_7
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 180 -40 180 {lab=CK}
C {devices/lab_pin.sym} -40 180 0 0 {name=p14 lab=CK}
C {devices/lab_pin.sym} 20 210 0 1 {name=p15 lab=VSS}
C {devices/lab_pin.sym} 20 180 0 1 {name=p16 lab=VSS}
N 20 50 20 10 {lab=#net2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN2_7
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 80 -40 80 {lab=A[1]}
C {devices/lab_pin.sym} -40 80 0 0 {name=p17 lab=A[1]}
C {devices/lab_pin.sym} 20 80 0 1 {name=p18 lab=VSS}
N 20 -50 20 -90 {lab=#net3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MN3_7
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 -20 -40 -20 {lab=A[2]}
C {devices/lab_pin.sym} -40 -20 0 0 {name=p19 lab=A[2]}
C {devices/lab_pin.sym} 20 -20 0 1 {name=p20 lab=VSS}
N 20 -150 20 -180 {lab=NB_7}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MN4_7
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -20 -120 -40 -120 {lab=A[3]}
C {devices/lab_pin.sym} -40 -120 0 0 {name=p21 lab=A[3]}
C {devices/lab_pin.sym} 20 -120 0 1 {name=p22 lab=VSS}
N 300 -180 300 -60 {lab=NB_7}
N 300 -60 300 0 {lab=NB_7}
N 300 0 300 60 {lab=NB_7}
N 340 -30 340 0 {lab=WL[7]}
N 340 0 340 30 {lab=WL[7]}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -60 0 0 {name=MP5_7
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=MN5_7
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -90 0 1 {name=p23 lab=VDD}
C {devices/lab_pin.sym} 340 -60 0 1 {name=p24 lab=VDD}
C {devices/lab_pin.sym} 340 90 0 1 {name=p25 lab=VSS}
C {devices/lab_pin.sym} 340 60 0 1 {name=p26 lab=VSS}
N 340 0 440 0 {lab=WL[7]}
C {devices/lab_pin.sym} 440 0 0 1 {name=p27 lab=WL[7]}
N 860 -210 860 -180 {lab=NB_6}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -240 0 0 {name=MP1_6
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 820 -240 780 -240 {lab=CK}
C {devices/lab_pin.sym} 780 -240 0 0 {name=p28 lab=CK}
C {devices/lab_pin.sym} 860 -270 0 1 {name=p29 lab=VDD}
C {devices/lab_pin.sym} 860 -240 0 1 {name=p30 lab=VDD}
N 1060 -210 1060 -180 {lab=NB_6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -240 0 0 {name=MP2_6
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1020 -240 980 -240 {lab=AB[1]}
C {devices/lab_pin.sym} 980 -240 0 0 {name=p31 lab=AB[1]}
C {devices/lab_pin.sym} 1060 -270 0 1 {name=p32 lab=VDD}
C {devices/lab_pin.sym} 1060 -240 0 1 {name=p33 lab=VDD}
N 1260 -210 1260 -180 {lab=NB_6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -240 0 0 {name=MP3_6
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1220 -240 1180 -240 {lab=A[2]}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=p34 lab=A[2]}
C {devices/lab_pin.sym} 1260 -270 0 1 {name=p35 lab=VDD}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=p36 lab=VDD}
N 1460 -210 1460 -180 {lab=NB_6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 -240 0 0 {name=MP4_6
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 -240 1380 -240 {lab=A[3]}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=p37 lab=A[3]}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=p38 lab=VDD}
C {devices/lab_pin.sym} 1460 -240 0 1 {name=p39 lab=VDD}
N 860 -180 1060 -180 {lab=NB_6}
N 1060 -180 1140 -180 {lab=NB_6}
N 1140 -180 1260 -180 {lab=NB_6}
N 1260 -180 1360 -180 {lab=NB_6}
N 1360 -180 1460 -180 {lab=NB_6}
C {devices/lab_pin.sym} 1360 -180 0 0 {name=p40 lab=NB_6}
N 860 150 860 110 {lab=#net4}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 180 0 0 {name=MN1_6
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 180 800 180 {lab=CK}
C {devices/lab_pin.sym} 800 180 0 0 {name=p41 lab=CK}
C {devices/lab_pin.sym} 860 210 0 1 {name=p42 lab=VSS}
C {devices/lab_pin.sym} 860 180 0 1 {name=p43 lab=VSS}
N 860 50 860 10 {lab=#net5}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 80 0 0 {name=MN2_6
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 80 800 80 {lab=AB[1]}
C {devices/lab_pin.sym} 800 80 0 0 {name=p44 lab=AB[1]}
C {devices/lab_pin.sym} 860 80 0 1 {name=p45 lab=VSS}
N 860 -50 860 -90 {lab=#net6}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -20 0 0 {name=MN3_6
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -20 800 -20 {lab=A[2]}
C {devices/lab_pin.sym} 800 -20 0 0 {name=p46 lab=A[2]}
C {devices/lab_pin.sym} 860 -20 0 1 {name=p47 lab=VSS}
N 860 -150 860 -180 {lab=NB_6}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -120 0 0 {name=MN4_6
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 820 -120 800 -120 {lab=A[3]}
C {devices/lab_pin.sym} 800 -120 0 0 {name=p48 lab=A[3]}
C {devices/lab_pin.sym} 860 -120 0 1 {name=p49 lab=VSS}
N 1140 -180 1140 -60 {lab=NB_6}
N 1140 -60 1140 0 {lab=NB_6}
N 1140 0 1140 60 {lab=NB_6}
N 1180 -30 1180 0 {lab=WL[6]}
N 1180 0 1180 30 {lab=WL[6]}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -60 0 0 {name=MP5_6
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 60 0 0 {name=MN5_6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -90 0 1 {name=p50 lab=VDD}
C {devices/lab_pin.sym} 1180 -60 0 1 {name=p51 lab=VDD}
C {devices/lab_pin.sym} 1180 90 0 1 {name=p52 lab=VSS}
C {devices/lab_pin.sym} 1180 60 0 1 {name=p53 lab=VSS}
N 1180 0 1280 0 {lab=WL[6]}
C {devices/lab_pin.sym} 1280 0 0 1 {name=p54 lab=WL[6]}
N 1700 -210 1700 -180 {lab=NB_5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -240 0 0 {name=MP1_5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1660 -240 1620 -240 {lab=CK}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=p55 lab=CK}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=p56 lab=VDD}
C {devices/lab_pin.sym} 1700 -240 0 1 {name=p57 lab=VDD}
N 1900 -210 1900 -180 {lab=NB_5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -240 0 0 {name=MP2_5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1860 -240 1820 -240 {lab=A[1]}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=p58 lab=A[1]}
C {devices/lab_pin.sym} 1900 -270 0 1 {name=p59 lab=VDD}
C {devices/lab_pin.sym} 1900 -240 0 1 {name=p60 lab=VDD}
N 2100 -210 2100 -180 {lab=NB_5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -240 0 0 {name=MP3_5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2060 -240 2020 -240 {lab=AB[2]}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=p61 lab=AB[2]}
C {devices/lab_pin.sym} 2100 -270 0 1 {name=p62 lab=VDD}
C {devices/lab_pin.sym} 2100 -240 0 1 {name=p63 lab=VDD}
N 2300 -210 2300 -180 {lab=NB_5}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -240 0 0 {name=MP4_5
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2260 -240 2220 -240 {lab=A[3]}
C {devices/lab_pin.sym} 2220 -240 0 0 {name=p64 lab=A[3]}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=p65 lab=VDD}
C {devices/lab_pin.sym} 2300 -240 0 1 {name=p66 lab=VDD}
N 1700 -180 1900 -180 {lab=NB_5}
N 1900 -180 1980 -180 {lab=NB_5}
N 1980 -180 2100 -180 {lab=NB_5}
N 2100 -180 2200 -180 {lab=NB_5}
N 2200 -180 2300 -180 {lab=NB_5}
C {devices/lab_pin.sym} 2200 -180 0 0 {name=p67 lab=NB_5}
N 1700 150 1700 110 {lab=#net7}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 180 0 0 {name=MN1_5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 180 1640 180 {lab=CK}
C {devices/lab_pin.sym} 1640 180 0 0 {name=p68 lab=CK}
C {devices/lab_pin.sym} 1700 210 0 1 {name=p69 lab=VSS}
C {devices/lab_pin.sym} 1700 180 0 1 {name=p70 lab=VSS}
N 1700 50 1700 10 {lab=#net8}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 80 0 0 {name=MN2_5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 80 1640 80 {lab=A[1]}
C {devices/lab_pin.sym} 1640 80 0 0 {name=p71 lab=A[1]}
C {devices/lab_pin.sym} 1700 80 0 1 {name=p72 lab=VSS}
N 1700 -50 1700 -90 {lab=#net9}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -20 0 0 {name=MN3_5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 -20 1640 -20 {lab=AB[2]}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=p73 lab=AB[2]}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=p74 lab=VSS}
N 1700 -150 1700 -180 {lab=NB_5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -120 0 0 {name=MN4_5
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1660 -120 1640 -120 {lab=A[3]}
C {devices/lab_pin.sym} 1640 -120 0 0 {name=p75 lab=A[3]}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=p76 lab=VSS}
N 1980 -180 1980 -60 {lab=NB_5}
N 1980 -60 1980 0 {lab=NB_5}
N 1980 0 1980 60 {lab=NB_5}
N 2020 -30 2020 0 {lab=WL[5]}
N 2020 0 2020 30 {lab=WL[5]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -60 0 0 {name=MP5_5
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 60 0 0 {name=MN5_5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=p77 lab=VDD}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=p78 lab=VDD}
C {devices/lab_pin.sym} 2020 90 0 1 {name=p79 lab=VSS}
C {devices/lab_pin.sym} 2020 60 0 1 {name=p80 lab=VSS}
N 2020 0 2120 0 {lab=WL[5]}
C {devices/lab_pin.sym} 2120 0 0 1 {name=p81 lab=WL[5]}
N 2540 -210 2540 -180 {lab=NB_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -240 0 0 {name=MP1_4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2500 -240 2460 -240 {lab=CK}
C {devices/lab_pin.sym} 2460 -240 0 0 {name=p82 lab=CK}
C {devices/lab_pin.sym} 2540 -270 0 1 {name=p83 lab=VDD}
C {devices/lab_pin.sym} 2540 -240 0 1 {name=p84 lab=VDD}
N 2740 -210 2740 -180 {lab=NB_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -240 0 0 {name=MP2_4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2700 -240 2660 -240 {lab=AB[1]}
C {devices/lab_pin.sym} 2660 -240 0 0 {name=p85 lab=AB[1]}
C {devices/lab_pin.sym} 2740 -270 0 1 {name=p86 lab=VDD}
C {devices/lab_pin.sym} 2740 -240 0 1 {name=p87 lab=VDD}
N 2940 -210 2940 -180 {lab=NB_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 -240 0 0 {name=MP3_4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2900 -240 2860 -240 {lab=AB[2]}
C {devices/lab_pin.sym} 2860 -240 0 0 {name=p88 lab=AB[2]}
C {devices/lab_pin.sym} 2940 -270 0 1 {name=p89 lab=VDD}
C {devices/lab_pin.sym} 2940 -240 0 1 {name=p90 lab=VDD}
N 3140 -210 3140 -180 {lab=NB_4}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 -240 0 0 {name=MP4_4
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3100 -240 3060 -240 {lab=A[3]}
C {devices/lab_pin.sym} 3060 -240 0 0 {name=p91 lab=A[3]}
C {devices/lab_pin.sym} 3140 -270 0 1 {name=p92 lab=VDD}
C {devices/lab_pin.sym} 3140 -240 0 1 {name=p93 lab=VDD}
N 2540 -180 2740 -180 {lab=NB_4}
N 2740 -180 2820 -180 {lab=NB_4}
N 2820 -180 2940 -180 {lab=NB_4}
N 2940 -180 3040 -180 {lab=NB_4}
N 3040 -180 3140 -180 {lab=NB_4}
C {devices/lab_pin.sym} 3040 -180 0 0 {name=p94 lab=NB_4}
N 2540 150 2540 110 {lab=#net10}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 180 0 0 {name=MN1_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2500 180 2480 180 {lab=CK}
C {devices/lab_pin.sym} 2480 180 0 0 {name=p95 lab=CK}
C {devices/lab_pin.sym} 2540 210 0 1 {name=p96 lab=VSS}
C {devices/lab_pin.sym} 2540 180 0 1 {name=p97 lab=VSS}
N 2540 50 2540 10 {lab=#net11}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 80 0 0 {name=MN2_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2500 80 2480 80 {lab=AB[1]}
C {devices/lab_pin.sym} 2480 80 0 0 {name=p98 lab=AB[1]}
C {devices/lab_pin.sym} 2540 80 0 1 {name=p99 lab=VSS}
N 2540 -50 2540 -90 {lab=#net12}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -20 0 0 {name=MN3_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2500 -20 2480 -20 {lab=AB[2]}
C {devices/lab_pin.sym} 2480 -20 0 0 {name=p100 lab=AB[2]}
C {devices/lab_pin.sym} 2540 -20 0 1 {name=p101 lab=VSS}
N 2540 -150 2540 -180 {lab=NB_4}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -120 0 0 {name=MN4_4
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2500 -120 2480 -120 {lab=A[3]}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=p102 lab=A[3]}
C {devices/lab_pin.sym} 2540 -120 0 1 {name=p103 lab=VSS}
N 2820 -180 2820 -60 {lab=NB_4}
N 2820 -60 2820 0 {lab=NB_4}
N 2820 0 2820 60 {lab=NB_4}
N 2860 -30 2860 0 {lab=WL[4]}
N 2860 0 2860 30 {lab=WL[4]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 -60 0 0 {name=MP5_4
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 60 0 0 {name=MN5_4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -90 0 1 {name=p104 lab=VDD}
C {devices/lab_pin.sym} 2860 -60 0 1 {name=p105 lab=VDD}
C {devices/lab_pin.sym} 2860 90 0 1 {name=p106 lab=VSS}
C {devices/lab_pin.sym} 2860 60 0 1 {name=p107 lab=VSS}
N 2860 0 2960 0 {lab=WL[4]}
C {devices/lab_pin.sym} 2960 0 0 1 {name=p108 lab=WL[4]}
N 3380 -210 3380 -180 {lab=NB_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 -240 0 0 {name=MP1_3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3340 -240 3300 -240 {lab=CK}
C {devices/lab_pin.sym} 3300 -240 0 0 {name=p109 lab=CK}
C {devices/lab_pin.sym} 3380 -270 0 1 {name=p110 lab=VDD}
C {devices/lab_pin.sym} 3380 -240 0 1 {name=p111 lab=VDD}
N 3580 -210 3580 -180 {lab=NB_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -240 0 0 {name=MP2_3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3540 -240 3500 -240 {lab=A[1]}
C {devices/lab_pin.sym} 3500 -240 0 0 {name=p112 lab=A[1]}
C {devices/lab_pin.sym} 3580 -270 0 1 {name=p113 lab=VDD}
C {devices/lab_pin.sym} 3580 -240 0 1 {name=p114 lab=VDD}
N 3780 -210 3780 -180 {lab=NB_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -240 0 0 {name=MP3_3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3740 -240 3700 -240 {lab=A[2]}
C {devices/lab_pin.sym} 3700 -240 0 0 {name=p115 lab=A[2]}
C {devices/lab_pin.sym} 3780 -270 0 1 {name=p116 lab=VDD}
C {devices/lab_pin.sym} 3780 -240 0 1 {name=p117 lab=VDD}
N 3980 -210 3980 -180 {lab=NB_3}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 -240 0 0 {name=MP4_3
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3940 -240 3900 -240 {lab=AB[3]}
C {devices/lab_pin.sym} 3900 -240 0 0 {name=p118 lab=AB[3]}
C {devices/lab_pin.sym} 3980 -270 0 1 {name=p119 lab=VDD}
C {devices/lab_pin.sym} 3980 -240 0 1 {name=p120 lab=VDD}
N 3380 -180 3580 -180 {lab=NB_3}
N 3580 -180 3660 -180 {lab=NB_3}
N 3660 -180 3780 -180 {lab=NB_3}
N 3780 -180 3880 -180 {lab=NB_3}
N 3880 -180 3980 -180 {lab=NB_3}
C {devices/lab_pin.sym} 3880 -180 0 0 {name=p121 lab=NB_3}
N 3380 150 3380 110 {lab=#net13}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 180 0 0 {name=MN1_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3340 180 3320 180 {lab=CK}
C {devices/lab_pin.sym} 3320 180 0 0 {name=p122 lab=CK}
C {devices/lab_pin.sym} 3380 210 0 1 {name=p123 lab=VSS}
C {devices/lab_pin.sym} 3380 180 0 1 {name=p124 lab=VSS}
N 3380 50 3380 10 {lab=#net14}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 80 0 0 {name=MN2_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3340 80 3320 80 {lab=A[1]}
C {devices/lab_pin.sym} 3320 80 0 0 {name=p125 lab=A[1]}
C {devices/lab_pin.sym} 3380 80 0 1 {name=p126 lab=VSS}
N 3380 -50 3380 -90 {lab=#net15}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -20 0 0 {name=MN3_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3340 -20 3320 -20 {lab=A[2]}
C {devices/lab_pin.sym} 3320 -20 0 0 {name=p127 lab=A[2]}
C {devices/lab_pin.sym} 3380 -20 0 1 {name=p128 lab=VSS}
N 3380 -150 3380 -180 {lab=NB_3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 -120 0 0 {name=MN4_3
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3340 -120 3320 -120 {lab=AB[3]}
C {devices/lab_pin.sym} 3320 -120 0 0 {name=p129 lab=AB[3]}
C {devices/lab_pin.sym} 3380 -120 0 1 {name=p130 lab=VSS}
N 3660 -180 3660 -60 {lab=NB_3}
N 3660 -60 3660 0 {lab=NB_3}
N 3660 0 3660 60 {lab=NB_3}
N 3700 -30 3700 0 {lab=WL[3]}
N 3700 0 3700 30 {lab=WL[3]}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 -60 0 0 {name=MP5_3
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 60 0 0 {name=MN5_3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3700 -90 0 1 {name=p131 lab=VDD}
C {devices/lab_pin.sym} 3700 -60 0 1 {name=p132 lab=VDD}
C {devices/lab_pin.sym} 3700 90 0 1 {name=p133 lab=VSS}
C {devices/lab_pin.sym} 3700 60 0 1 {name=p134 lab=VSS}
N 3700 0 3800 0 {lab=WL[3]}
C {devices/lab_pin.sym} 3800 0 0 1 {name=p135 lab=WL[3]}
N 4220 -210 4220 -180 {lab=NB_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -240 0 0 {name=MP1_2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4180 -240 4140 -240 {lab=CK}
C {devices/lab_pin.sym} 4140 -240 0 0 {name=p136 lab=CK}
C {devices/lab_pin.sym} 4220 -270 0 1 {name=p137 lab=VDD}
C {devices/lab_pin.sym} 4220 -240 0 1 {name=p138 lab=VDD}
N 4420 -210 4420 -180 {lab=NB_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -240 0 0 {name=MP2_2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4380 -240 4340 -240 {lab=AB[1]}
C {devices/lab_pin.sym} 4340 -240 0 0 {name=p139 lab=AB[1]}
C {devices/lab_pin.sym} 4420 -270 0 1 {name=p140 lab=VDD}
C {devices/lab_pin.sym} 4420 -240 0 1 {name=p141 lab=VDD}
N 4620 -210 4620 -180 {lab=NB_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -240 0 0 {name=MP3_2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4580 -240 4540 -240 {lab=A[2]}
C {devices/lab_pin.sym} 4540 -240 0 0 {name=p142 lab=A[2]}
C {devices/lab_pin.sym} 4620 -270 0 1 {name=p143 lab=VDD}
C {devices/lab_pin.sym} 4620 -240 0 1 {name=p144 lab=VDD}
N 4820 -210 4820 -180 {lab=NB_2}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -240 0 0 {name=MP4_2
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4780 -240 4740 -240 {lab=AB[3]}
C {devices/lab_pin.sym} 4740 -240 0 0 {name=p145 lab=AB[3]}
C {devices/lab_pin.sym} 4820 -270 0 1 {name=p146 lab=VDD}
C {devices/lab_pin.sym} 4820 -240 0 1 {name=p147 lab=VDD}
N 4220 -180 4420 -180 {lab=NB_2}
N 4420 -180 4500 -180 {lab=NB_2}
N 4500 -180 4620 -180 {lab=NB_2}
N 4620 -180 4720 -180 {lab=NB_2}
N 4720 -180 4820 -180 {lab=NB_2}
C {devices/lab_pin.sym} 4720 -180 0 0 {name=p148 lab=NB_2}
N 4220 150 4220 110 {lab=#net16}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 180 0 0 {name=MN1_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4180 180 4160 180 {lab=CK}
C {devices/lab_pin.sym} 4160 180 0 0 {name=p149 lab=CK}
C {devices/lab_pin.sym} 4220 210 0 1 {name=p150 lab=VSS}
C {devices/lab_pin.sym} 4220 180 0 1 {name=p151 lab=VSS}
N 4220 50 4220 10 {lab=#net17}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 80 0 0 {name=MN2_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4180 80 4160 80 {lab=AB[1]}
C {devices/lab_pin.sym} 4160 80 0 0 {name=p152 lab=AB[1]}
C {devices/lab_pin.sym} 4220 80 0 1 {name=p153 lab=VSS}
N 4220 -50 4220 -90 {lab=#net18}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -20 0 0 {name=MN3_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4180 -20 4160 -20 {lab=A[2]}
C {devices/lab_pin.sym} 4160 -20 0 0 {name=p154 lab=A[2]}
C {devices/lab_pin.sym} 4220 -20 0 1 {name=p155 lab=VSS}
N 4220 -150 4220 -180 {lab=NB_2}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -120 0 0 {name=MN4_2
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 4180 -120 4160 -120 {lab=AB[3]}
C {devices/lab_pin.sym} 4160 -120 0 0 {name=p156 lab=AB[3]}
C {devices/lab_pin.sym} 4220 -120 0 1 {name=p157 lab=VSS}
N 4500 -180 4500 -60 {lab=NB_2}
N 4500 -60 4500 0 {lab=NB_2}
N 4500 0 4500 60 {lab=NB_2}
N 4540 -30 4540 0 {lab=WL[2]}
N 4540 0 4540 30 {lab=WL[2]}
C {sg13g2_pr/sg13_hv_pmos.sym} 4520 -60 0 0 {name=MP5_2
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4520 60 0 0 {name=MN5_2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4540 -90 0 1 {name=p158 lab=VDD}
C {devices/lab_pin.sym} 4540 -60 0 1 {name=p159 lab=VDD}
C {devices/lab_pin.sym} 4540 90 0 1 {name=p160 lab=VSS}
C {devices/lab_pin.sym} 4540 60 0 1 {name=p161 lab=VSS}
N 4540 0 4640 0 {lab=WL[2]}
C {devices/lab_pin.sym} 4640 0 0 1 {name=p162 lab=WL[2]}
N 5060 -210 5060 -180 {lab=NB_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 -240 0 0 {name=MP1_1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5020 -240 4980 -240 {lab=CK}
C {devices/lab_pin.sym} 4980 -240 0 0 {name=p163 lab=CK}
C {devices/lab_pin.sym} 5060 -270 0 1 {name=p164 lab=VDD}
C {devices/lab_pin.sym} 5060 -240 0 1 {name=p165 lab=VDD}
N 5260 -210 5260 -180 {lab=NB_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5240 -240 0 0 {name=MP2_1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5220 -240 5180 -240 {lab=A[1]}
C {devices/lab_pin.sym} 5180 -240 0 0 {name=p166 lab=A[1]}
C {devices/lab_pin.sym} 5260 -270 0 1 {name=p167 lab=VDD}
C {devices/lab_pin.sym} 5260 -240 0 1 {name=p168 lab=VDD}
N 5460 -210 5460 -180 {lab=NB_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 -240 0 0 {name=MP3_1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5420 -240 5380 -240 {lab=AB[2]}
C {devices/lab_pin.sym} 5380 -240 0 0 {name=p169 lab=AB[2]}
C {devices/lab_pin.sym} 5460 -270 0 1 {name=p170 lab=VDD}
C {devices/lab_pin.sym} 5460 -240 0 1 {name=p171 lab=VDD}
N 5660 -210 5660 -180 {lab=NB_1}
C {sg13g2_pr/sg13_hv_pmos.sym} 5640 -240 0 0 {name=MP4_1
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5620 -240 5580 -240 {lab=AB[3]}
C {devices/lab_pin.sym} 5580 -240 0 0 {name=p172 lab=AB[3]}
C {devices/lab_pin.sym} 5660 -270 0 1 {name=p173 lab=VDD}
C {devices/lab_pin.sym} 5660 -240 0 1 {name=p174 lab=VDD}
N 5060 -180 5260 -180 {lab=NB_1}
N 5260 -180 5340 -180 {lab=NB_1}
N 5340 -180 5460 -180 {lab=NB_1}
N 5460 -180 5560 -180 {lab=NB_1}
N 5560 -180 5660 -180 {lab=NB_1}
C {devices/lab_pin.sym} 5560 -180 0 0 {name=p175 lab=NB_1}
N 5060 150 5060 110 {lab=#net19}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 180 0 0 {name=MN1_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5020 180 5000 180 {lab=CK}
C {devices/lab_pin.sym} 5000 180 0 0 {name=p176 lab=CK}
C {devices/lab_pin.sym} 5060 210 0 1 {name=p177 lab=VSS}
C {devices/lab_pin.sym} 5060 180 0 1 {name=p178 lab=VSS}
N 5060 50 5060 10 {lab=#net20}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 80 0 0 {name=MN2_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5020 80 5000 80 {lab=A[1]}
C {devices/lab_pin.sym} 5000 80 0 0 {name=p179 lab=A[1]}
C {devices/lab_pin.sym} 5060 80 0 1 {name=p180 lab=VSS}
N 5060 -50 5060 -90 {lab=#net21}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 -20 0 0 {name=MN3_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5020 -20 5000 -20 {lab=AB[2]}
C {devices/lab_pin.sym} 5000 -20 0 0 {name=p181 lab=AB[2]}
C {devices/lab_pin.sym} 5060 -20 0 1 {name=p182 lab=VSS}
N 5060 -150 5060 -180 {lab=NB_1}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 -120 0 0 {name=MN4_1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5020 -120 5000 -120 {lab=AB[3]}
C {devices/lab_pin.sym} 5000 -120 0 0 {name=p183 lab=AB[3]}
C {devices/lab_pin.sym} 5060 -120 0 1 {name=p184 lab=VSS}
N 5340 -180 5340 -60 {lab=NB_1}
N 5340 -60 5340 0 {lab=NB_1}
N 5340 0 5340 60 {lab=NB_1}
N 5380 -30 5380 0 {lab=WL[1]}
N 5380 0 5380 30 {lab=WL[1]}
C {sg13g2_pr/sg13_hv_pmos.sym} 5360 -60 0 0 {name=MP5_1
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5360 60 0 0 {name=MN5_1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5380 -90 0 1 {name=p185 lab=VDD}
C {devices/lab_pin.sym} 5380 -60 0 1 {name=p186 lab=VDD}
C {devices/lab_pin.sym} 5380 90 0 1 {name=p187 lab=VSS}
C {devices/lab_pin.sym} 5380 60 0 1 {name=p188 lab=VSS}
N 5380 0 5480 0 {lab=WL[1]}
C {devices/lab_pin.sym} 5480 0 0 1 {name=p189 lab=WL[1]}
N 5900 -210 5900 -180 {lab=NB_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 -240 0 0 {name=MP1_0
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 5860 -240 5820 -240 {lab=CK}
C {devices/lab_pin.sym} 5820 -240 0 0 {name=p190 lab=CK}
C {devices/lab_pin.sym} 5900 -270 0 1 {name=p191 lab=VDD}
C {devices/lab_pin.sym} 5900 -240 0 1 {name=p192 lab=VDD}
N 6100 -210 6100 -180 {lab=NB_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 6080 -240 0 0 {name=MP2_0
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 6060 -240 6020 -240 {lab=AB[1]}
C {devices/lab_pin.sym} 6020 -240 0 0 {name=p193 lab=AB[1]}
C {devices/lab_pin.sym} 6100 -270 0 1 {name=p194 lab=VDD}
C {devices/lab_pin.sym} 6100 -240 0 1 {name=p195 lab=VDD}
N 6300 -210 6300 -180 {lab=NB_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 6280 -240 0 0 {name=MP3_0
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 6260 -240 6220 -240 {lab=AB[2]}
C {devices/lab_pin.sym} 6220 -240 0 0 {name=p196 lab=AB[2]}
C {devices/lab_pin.sym} 6300 -270 0 1 {name=p197 lab=VDD}
C {devices/lab_pin.sym} 6300 -240 0 1 {name=p198 lab=VDD}
N 6500 -210 6500 -180 {lab=NB_0}
C {sg13g2_pr/sg13_hv_pmos.sym} 6480 -240 0 0 {name=MP4_0
l=0.4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 6460 -240 6420 -240 {lab=AB[3]}
C {devices/lab_pin.sym} 6420 -240 0 0 {name=p199 lab=AB[3]}
C {devices/lab_pin.sym} 6500 -270 0 1 {name=p200 lab=VDD}
C {devices/lab_pin.sym} 6500 -240 0 1 {name=p201 lab=VDD}
N 5900 -180 6100 -180 {lab=NB_0}
N 6100 -180 6180 -180 {lab=NB_0}
N 6180 -180 6300 -180 {lab=NB_0}
N 6300 -180 6400 -180 {lab=NB_0}
N 6400 -180 6500 -180 {lab=NB_0}
C {devices/lab_pin.sym} 6400 -180 0 0 {name=p202 lab=NB_0}
N 5900 150 5900 110 {lab=#net22}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 180 0 0 {name=MN1_0
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5860 180 5840 180 {lab=CK}
C {devices/lab_pin.sym} 5840 180 0 0 {name=p203 lab=CK}
C {devices/lab_pin.sym} 5900 210 0 1 {name=p204 lab=VSS}
C {devices/lab_pin.sym} 5900 180 0 1 {name=p205 lab=VSS}
N 5900 50 5900 10 {lab=#net23}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 80 0 0 {name=MN2_0
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5860 80 5840 80 {lab=AB[1]}
C {devices/lab_pin.sym} 5840 80 0 0 {name=p206 lab=AB[1]}
C {devices/lab_pin.sym} 5900 80 0 1 {name=p207 lab=VSS}
N 5900 -50 5900 -90 {lab=#net24}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 -20 0 0 {name=MN3_0
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5860 -20 5840 -20 {lab=AB[2]}
C {devices/lab_pin.sym} 5840 -20 0 0 {name=p208 lab=AB[2]}
C {devices/lab_pin.sym} 5900 -20 0 1 {name=p209 lab=VSS}
N 5900 -150 5900 -180 {lab=NB_0}
C {sg13g2_pr/sg13_hv_nmos.sym} 5880 -120 0 0 {name=MN4_0
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 5860 -120 5840 -120 {lab=AB[3]}
C {devices/lab_pin.sym} 5840 -120 0 0 {name=p210 lab=AB[3]}
C {devices/lab_pin.sym} 5900 -120 0 1 {name=p211 lab=VSS}
N 6180 -180 6180 -60 {lab=NB_0}
N 6180 -60 6180 0 {lab=NB_0}
N 6180 0 6180 60 {lab=NB_0}
N 6220 -30 6220 0 {lab=WL[0]}
N 6220 0 6220 30 {lab=WL[0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -60 0 0 {name=MP5_0
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6200 60 0 0 {name=MN5_0
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6220 -90 0 1 {name=p212 lab=VDD}
C {devices/lab_pin.sym} 6220 -60 0 1 {name=p213 lab=VDD}
C {devices/lab_pin.sym} 6220 90 0 1 {name=p214 lab=VSS}
C {devices/lab_pin.sym} 6220 60 0 1 {name=p215 lab=VSS}
N 6220 0 6320 0 {lab=WL[0]}
C {devices/lab_pin.sym} 6320 0 0 1 {name=p216 lab=WL[0]}
C {devices/ipin.sym} -440 -240 0 0 {name=p217 lab=A[3:1]}
C {devices/ipin.sym} -440 -200 0 0 {name=p218 lab=AB[3:1]}
C {devices/ipin.sym} -440 -160 0 0 {name=p219 lab=CK}
C {devices/opin.sym} -440 -120 0 0 {name=p220 lab=WL[7:0]}
C {devices/iopin.sym} -440 -80 0 0 {name=p221 lab=VDD}
C {devices/iopin.sym} -440 -40 0 0 {name=p222 lab=VSS}
