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
B 5 -122.5 -42.5 -117.5 -37.5 {name=A[3:0] dir=in sim_pinnumber=1}
T {A[3:0]} -95 -46 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in sim_pinnumber=2}
T {CLK} -95 34 0 0 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=Q[3:0] dir=out sim_pinnumber=3}
T {Q[3:0]} 95 -6 0 1 0.2 0.2 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=4}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=5}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -92 0 0 0.2 0.2 {}
