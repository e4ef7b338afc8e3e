v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The address latches take G = CKB, so they are transparent while CLK is low.
The output latches take G = CK and are transparent while CLK is high.
xbitcell is left out of the netlist by spice_ignore. It is here so that the netlist defines
rom_bitcell, which the generated rom_array instantiates.} -1000 -720 0 0 0.3 0.3 {}
N -520 -400 -560 -400 {lab=CLK}
C {devices/lab_pin.sym} -560 -400 0 0 {name=p1 lab=CLK}
N -360 -420 -320 -420 {lab=CKB}
C {devices/lab_pin.sym} -320 -420 0 1 {name=p2 lab=CKB}
N -360 -380 -320 -380 {lab=CK}
C {devices/lab_pin.sym} -320 -380 0 1 {name=p3 lab=CK}
N -440 -460 -440 -500 {lab=VDD}
C {devices/lab_pin.sym} -440 -500 0 1 {name=p4 lab=VDD}
N -440 -340 -440 -300 {lab=VSS}
C {devices/lab_pin.sym} -440 -300 0 1 {name=p5 lab=VSS}
C {rom_clock.sym} -440 -400 0 0 {name=xclock}
N 40 -400 0 -400 {lab=CK}
C {devices/lab_pin.sym} 0 -400 0 0 {name=p6 lab=CK}
N 200 -400 240 -400 {lab=BL[7:0] bus=true}
C {devices/lab_pin.sym} 240 -400 0 1 {name=p7 lab=BL[7:0]}
N 120 -460 120 -500 {lab=VDD}
C {devices/lab_pin.sym} 120 -500 0 1 {name=p8 lab=VDD}
C {rom_precharge.sym} 120 -400 0 0 {name=xprecharge}
C {rom_bitcell.sym} 680 -400 0 0 {name=xbitcell
spice_ignore=true}
N -560 -60 -600 -60 {lab=AQ[3:1] bus=true}
C {devices/lab_pin.sym} -600 -60 0 0 {name=p9 lab=AQ[3:1]}
N -560 -20 -600 -20 {lab=AB[3:1] bus=true}
C {devices/lab_pin.sym} -600 -20 0 0 {name=p10 lab=AB[3:1]}
N -560 40 -600 40 {lab=CK}
C {devices/lab_pin.sym} -600 40 0 0 {name=p11 lab=CK}
N -320 0 -280 0 {lab=WL[7:0] bus=true}
C {devices/lab_pin.sym} -280 0 0 1 {name=p12 lab=WL[7:0]}
N -440 -120 -440 -160 {lab=VDD}
C {devices/lab_pin.sym} -440 -160 0 1 {name=p13 lab=VDD}
N -440 120 -440 160 {lab=VSS}
C {devices/lab_pin.sym} -440 160 0 1 {name=p14 lab=VSS}
C {rom_decoder.sym} -440 0 0 0 {name=xdecoder}
N 0 0 -40 0 {lab=WL[7:0] bus=true}
C {devices/lab_pin.sym} -40 0 0 0 {name=p15 lab=WL[7:0]}
N 240 0 280 0 {lab=BL[7:0] bus=true}
C {devices/lab_pin.sym} 280 0 0 1 {name=p16 lab=BL[7:0]}
N 120 100 120 140 {lab=VSS}
C {devices/lab_pin.sym} 120 140 0 1 {name=p17 lab=VSS}
C {rom_array.sym} 120 0 0 0 {name=xarray}
N 560 -40 520 -40 {lab=BL[7:0] bus=true}
C {devices/lab_pin.sym} 520 -40 0 0 {name=p18 lab=BL[7:0]}
N 560 20 520 20 {lab=AQ[0]}
C {devices/lab_pin.sym} 520 20 0 0 {name=p19 lab=AQ[0]}
N 560 60 520 60 {lab=AB[0]}
C {devices/lab_pin.sym} 520 60 0 0 {name=p20 lab=AB[0]}
N 800 -40 840 -40 {lab=S[3:0] bus=true}
C {devices/lab_pin.sym} 840 -40 0 1 {name=p21 lab=S[3:0]}
N 680 -100 680 -140 {lab=VDD}
C {devices/lab_pin.sym} 680 -140 0 1 {name=p22 lab=VDD}
N 680 100 680 140 {lab=VSS}
C {devices/lab_pin.sym} 680 140 0 1 {name=p23 lab=VSS}
C {rom_column_mux.sym} 680 0 0 0 {name=xmux}
N 1080 0 1040 0 {lab=S[3:0] bus=true}
C {devices/lab_pin.sym} 1040 0 0 0 {name=p24 lab=S[3:0]}
N 1240 0 1280 0 {lab=SO[3:0] bus=true}
C {devices/lab_pin.sym} 1280 0 0 1 {name=p25 lab=SO[3:0]}
N 1160 -60 1160 -100 {lab=VDD}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=p26 lab=VDD}
N 1160 60 1160 100 {lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 1 {name=p27 lab=VSS}
C {rom_sense.sym} 1160 0 0 0 {name=xsense}
N -540 360 -580 360 {lab=A[3]}
C {devices/lab_pin.sym} -580 360 0 0 {name=p28 lab=A[3]}
N -540 400 -580 400 {lab=CKB}
C {devices/lab_pin.sym} -580 400 0 0 {name=p29 lab=CKB}
N -540 440 -580 440 {lab=CK}
C {devices/lab_pin.sym} -580 440 0 0 {name=p30 lab=CK}
N -340 380 -300 380 {lab=AQ[3]}
C {devices/lab_pin.sym} -300 380 0 1 {name=p31 lab=AQ[3]}
N -340 420 -300 420 {lab=AB[3]}
C {devices/lab_pin.sym} -300 420 0 1 {name=p32 lab=AB[3]}
N -440 320 -440 280 {lab=VDD}
C {devices/lab_pin.sym} -440 280 0 1 {name=p33 lab=VDD}
N -440 480 -440 520 {lab=VSS}
C {devices/lab_pin.sym} -440 520 0 1 {name=p34 lab=VSS}
C {rom_latch.sym} -440 400 0 0 {name=xaddress3}
N -100 360 -140 360 {lab=A[2]}
C {devices/lab_pin.sym} -140 360 0 0 {name=p35 lab=A[2]}
N -100 400 -140 400 {lab=CKB}
C {devices/lab_pin.sym} -140 400 0 0 {name=p36 lab=CKB}
N -100 440 -140 440 {lab=CK}
C {devices/lab_pin.sym} -140 440 0 0 {name=p37 lab=CK}
N 100 380 140 380 {lab=AQ[2]}
C {devices/lab_pin.sym} 140 380 0 1 {name=p38 lab=AQ[2]}
N 100 420 140 420 {lab=AB[2]}
C {devices/lab_pin.sym} 140 420 0 1 {name=p39 lab=AB[2]}
N 0 320 0 280 {lab=VDD}
C {devices/lab_pin.sym} 0 280 0 1 {name=p40 lab=VDD}
N 0 480 0 520 {lab=VSS}
C {devices/lab_pin.sym} 0 520 0 1 {name=p41 lab=VSS}
C {rom_latch.sym} 0 400 0 0 {name=xaddress2}
N 340 360 300 360 {lab=A[1]}
C {devices/lab_pin.sym} 300 360 0 0 {name=p42 lab=A[1]}
N 340 400 300 400 {lab=CKB}
C {devices/lab_pin.sym} 300 400 0 0 {name=p43 lab=CKB}
N 340 440 300 440 {lab=CK}
C {devices/lab_pin.sym} 300 440 0 0 {name=p44 lab=CK}
N 540 380 580 380 {lab=AQ[1]}
C {devices/lab_pin.sym} 580 380 0 1 {name=p45 lab=AQ[1]}
N 540 420 580 420 {lab=AB[1]}
C {devices/lab_pin.sym} 580 420 0 1 {name=p46 lab=AB[1]}
N 440 320 440 280 {lab=VDD}
C {devices/lab_pin.sym} 440 280 0 1 {name=p47 lab=VDD}
N 440 480 440 520 {lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=p48 lab=VSS}
C {rom_latch.sym} 440 400 0 0 {name=xaddress1}
N 780 360 740 360 {lab=A[0]}
C {devices/lab_pin.sym} 740 360 0 0 {name=p49 lab=A[0]}
N 780 400 740 400 {lab=CKB}
C {devices/lab_pin.sym} 740 400 0 0 {name=p50 lab=CKB}
N 780 440 740 440 {lab=CK}
C {devices/lab_pin.sym} 740 440 0 0 {name=p51 lab=CK}
N 980 380 1020 380 {lab=AQ[0]}
C {devices/lab_pin.sym} 1020 380 0 1 {name=p52 lab=AQ[0]}
N 980 420 1020 420 {lab=AB[0]}
C {devices/lab_pin.sym} 1020 420 0 1 {name=p53 lab=AB[0]}
N 880 320 880 280 {lab=VDD}
C {devices/lab_pin.sym} 880 280 0 1 {name=p54 lab=VDD}
N 880 480 880 520 {lab=VSS}
C {devices/lab_pin.sym} 880 520 0 1 {name=p55 lab=VSS}
C {rom_latch.sym} 880 400 0 0 {name=xaddress0}
N -540 720 -580 720 {lab=SO[3]}
C {devices/lab_pin.sym} -580 720 0 0 {name=p56 lab=SO[3]}
N -540 760 -580 760 {lab=CK}
C {devices/lab_pin.sym} -580 760 0 0 {name=p57 lab=CK}
N -540 800 -580 800 {lab=CKB}
C {devices/lab_pin.sym} -580 800 0 0 {name=p58 lab=CKB}
N -340 740 -300 740 {lab=SN[3]}
C {devices/lab_pin.sym} -300 740 0 1 {name=p59 lab=SN[3]}
N -340 780 -300 780 {lab=Q[3]}
C {devices/lab_pin.sym} -300 780 0 1 {name=p60 lab=Q[3]}
N -440 680 -440 640 {lab=VDD}
C {devices/lab_pin.sym} -440 640 0 1 {name=p61 lab=VDD}
N -440 840 -440 880 {lab=VSS}
C {devices/lab_pin.sym} -440 880 0 1 {name=p62 lab=VSS}
C {rom_latch.sym} -440 760 0 0 {name=xoutput3}
N -100 720 -140 720 {lab=SO[2]}
C {devices/lab_pin.sym} -140 720 0 0 {name=p63 lab=SO[2]}
N -100 760 -140 760 {lab=CK}
C {devices/lab_pin.sym} -140 760 0 0 {name=p64 lab=CK}
N -100 800 -140 800 {lab=CKB}
C {devices/lab_pin.sym} -140 800 0 0 {name=p65 lab=CKB}
N 100 740 140 740 {lab=SN[2]}
C {devices/lab_pin.sym} 140 740 0 1 {name=p66 lab=SN[2]}
N 100 780 140 780 {lab=Q[2]}
C {devices/lab_pin.sym} 140 780 0 1 {name=p67 lab=Q[2]}
N 0 680 0 640 {lab=VDD}
C {devices/lab_pin.sym} 0 640 0 1 {name=p68 lab=VDD}
N 0 840 0 880 {lab=VSS}
C {devices/lab_pin.sym} 0 880 0 1 {name=p69 lab=VSS}
C {rom_latch.sym} 0 760 0 0 {name=xoutput2}
N 340 720 300 720 {lab=SO[1]}
C {devices/lab_pin.sym} 300 720 0 0 {name=p70 lab=SO[1]}
N 340 760 300 760 {lab=CK}
C {devices/lab_pin.sym} 300 760 0 0 {name=p71 lab=CK}
N 340 800 300 800 {lab=CKB}
C {devices/lab_pin.sym} 300 800 0 0 {name=p72 lab=CKB}
N 540 740 580 740 {lab=SN[1]}
C {devices/lab_pin.sym} 580 740 0 1 {name=p73 lab=SN[1]}
N 540 780 580 780 {lab=Q[1]}
C {devices/lab_pin.sym} 580 780 0 1 {name=p74 lab=Q[1]}
N 440 680 440 640 {lab=VDD}
C {devices/lab_pin.sym} 440 640 0 1 {name=p75 lab=VDD}
N 440 840 440 880 {lab=VSS}
C {devices/lab_pin.sym} 440 880 0 1 {name=p76 lab=VSS}
C {rom_latch.sym} 440 760 0 0 {name=xoutput1}
N 780 720 740 720 {lab=SO[0]}
C {devices/lab_pin.sym} 740 720 0 0 {name=p77 lab=SO[0]}
N 780 760 740 760 {lab=CK}
C {devices/lab_pin.sym} 740 760 0 0 {name=p78 lab=CK}
N 780 800 740 800 {lab=CKB}
C {devices/lab_pin.sym} 740 800 0 0 {name=p79 lab=CKB}
N 980 740 1020 740 {lab=SN[0]}
C {devices/lab_pin.sym} 1020 740 0 1 {name=p80 lab=SN[0]}
N 980 780 1020 780 {lab=Q[0]}
C {devices/lab_pin.sym} 1020 780 0 1 {name=p81 lab=Q[0]}
N 880 680 880 640 {lab=VDD}
C {devices/lab_pin.sym} 880 640 0 1 {name=p82 lab=VDD}
N 880 840 880 880 {lab=VSS}
C {devices/lab_pin.sym} 880 880 0 1 {name=p83 lab=VSS}
C {rom_latch.sym} 880 760 0 0 {name=xoutput0}
C {devices/ipin.sym} -1000 -400 0 0 {name=p84 lab=A[3:0]}
C {devices/ipin.sym} -1000 -360 0 0 {name=p85 lab=CLK}
C {devices/opin.sym} -1000 -320 0 0 {name=p86 lab=Q[3:0]}
C {devices/iopin.sym} -1000 -280 0 0 {name=p87 lab=VDD}
C {devices/iopin.sym} -1000 -240 0 0 {name=p88 lab=VSS}
