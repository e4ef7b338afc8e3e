v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A[3:1] dir=in sim_pinnumber=1}
T {A[3:1]} -95 -66 0 0 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=AB[3:1] dir=in sim_pinnumber=2}
T {AB[3:1]} -95 -26 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CK dir=in sim_pinnumber=3}
T {CK} -95 34 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=WL[7:0] dir=out sim_pinnumber=4}
T {WL[7:0]} 95 -6 0 1 0.2 0.2 {}
L 7 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=5}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=6}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -112 0 0 0.2 0.2 {}
