v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_sP runs from DP to the mid node MP, C_sP from MP to XP, C_pP from XP to VSS and R_pP from XP to OUTP.
The N half is wired the same way through DN, MN, XN and OUTN.
Benches probe XP, XN, MP and MN by name, so keep these four net names when editing.} -480 220 0 0 0.3 0.3 {}
N -120 -60 -160 -60 {lab=DP}
N -120 -20 -160 -20 {lab=XP}
N -120 20 -160 20 {lab=DN}
N -120 60 -160 60 {lab=OUTN}
N 120 -60 160 -60 {lab=MP}
N 120 -20 160 -20 {lab=OUTP}
N 120 20 160 20 {lab=MN}
N 120 60 160 60 {lab=XN}
N 0 120 0 160 {lab=VSS}
N 380 -40 340 -40 {lab=XP}
N 380 0 340 0 {lab=MP}
N 380 40 340 40 {lab=XP}
N 620 -40 660 -40 {lab=XN}
N 620 0 660 0 {lab=MN}
N 620 40 660 40 {lab=XN}
N 500 120 500 160 {lab=VSS}
C {devices/iopin.sym} -480 -80 0 0 {name=p1 lab=DP}
C {devices/iopin.sym} -480 -40 0 0 {name=p2 lab=DN}
C {devices/iopin.sym} -480 0 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -480 40 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -480 80 0 0 {name=p5 lab=VSS}
C {rppd_array.sym} 0 0 0 0 {name=xres}
C {devices/lab_pin.sym} -160 -60 0 0 {name=p6 lab=DP}
C {devices/lab_pin.sym} -160 -20 0 0 {name=p7 lab=XP}
C {devices/lab_pin.sym} -160 20 0 0 {name=p8 lab=DN}
C {devices/lab_pin.sym} -160 60 0 0 {name=p9 lab=OUTN}
C {devices/lab_pin.sym} 160 -60 0 1 {name=p10 lab=MP}
C {devices/lab_pin.sym} 160 -20 0 1 {name=p11 lab=OUTP}
C {devices/lab_pin.sym} 160 20 0 1 {name=p12 lab=MN}
C {devices/lab_pin.sym} 160 60 0 1 {name=p13 lab=XN}
C {devices/lab_pin.sym} 0 160 0 1 {name=p14 lab=VSS}
C {cmim_array.sym} 500 0 0 0 {name=xcap}
C {devices/lab_pin.sym} 340 -40 0 0 {name=p15 lab=XP}
C {devices/lab_pin.sym} 340 0 0 0 {name=p16 lab=MP}
C {devices/lab_pin.sym} 340 40 0 0 {name=p17 lab=XP}
C {devices/lab_pin.sym} 660 -40 0 1 {name=p18 lab=XN}
C {devices/lab_pin.sym} 660 0 0 1 {name=p19 lab=MN}
C {devices/lab_pin.sym} 660 40 0 1 {name=p20 lab=XN}
C {devices/lab_pin.sym} 500 160 0 1 {name=p21 lab=VSS}
