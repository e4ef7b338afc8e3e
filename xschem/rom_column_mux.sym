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
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=BL[7:0] dir=inout sim_pinnumber=1}
T {BL[7:0]} -95 -46 0 0 0.2 0.2 {}
L 7 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=S[3:0] dir=inout sim_pinnumber=2}
T {S[3:0]} 95 -46 0 1 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SEL dir=in sim_pinnumber=3}
T {SEL} -95 14 0 0 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SELB dir=in sim_pinnumber=4}
T {SELB} -95 54 0 0 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=5}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -92 0 0 0.2 0.2 {}
