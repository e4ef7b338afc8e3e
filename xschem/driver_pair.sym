v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CKP dir=in sim_pinnumber=1}
T {CKP} -95 -26 0 0 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=CKN dir=in sim_pinnumber=2}
T {CKN} -95 14 0 0 0.2 0.2 {}
L 7 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=DP dir=out sim_pinnumber=3}
T {DP} 95 -26 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=DN dir=out sim_pinnumber=4}
T {DN} 95 14 0 1 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=5}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} 0 62 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -102 0 0 0.2 0.2 {}
