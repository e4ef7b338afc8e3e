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
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in sim_pinnumber=1}
T {CLK} -55 -6 0 0 0.2 0.2 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CKB dir=out sim_pinnumber=2}
T {CKB} 55 -26 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=CK dir=out sim_pinnumber=3}
T {CK} 55 14 0 1 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout sim_pinnumber=4}
T {VDD} 0 -36 0 0 0.2 0.2 {hcenter=true}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout sim_pinnumber=5}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -52 0 0 0.2 0.2 {}
