v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=CKP dir=in sim_pinnumber=1}
T {CKP} -115 -26 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=CKN dir=in sim_pinnumber=2}
T {CKN} -115 14 0 0 0.2 0.2 {}
L 7 120 -20 140 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=OUTP dir=out sim_pinnumber=3}
T {OUTP} 115 -26 0 1 0.2 0.2 {}
L 7 120 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=OUTN dir=out sim_pinnumber=4}
T {OUTN} 115 14 0 1 0.2 0.2 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=5}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} 0 82 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -122 0 0 0.2 0.2 {}
