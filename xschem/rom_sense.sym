v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=S[3:0] dir=inout sim_pinnumber=1}
T {S[3:0]} -55 -6 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=SO[3:0] dir=out sim_pinnumber=2}
T {SO[3:0]} 55 -6 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=3}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=4}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -52 0 0 0.2 0.2 {}
