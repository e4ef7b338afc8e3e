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
B 5 -122.5 -62.5 -117.5 -57.5 {name=RSP_A dir=inout sim_pinnumber=1}
T {RSP_A} -95 -66 0 0 0.2 0.2 {}
L 7 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=RSP_B dir=inout sim_pinnumber=2}
T {RSP_B} 95 -66 0 1 0.2 0.2 {}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=RPP_A dir=inout sim_pinnumber=3}
T {RPP_A} -95 -26 0 0 0.2 0.2 {}
L 7 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=RPP_B dir=inout sim_pinnumber=4}
T {RPP_B} 95 -26 0 1 0.2 0.2 {}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RSN_A dir=inout sim_pinnumber=5}
T {RSN_A} -95 14 0 0 0.2 0.2 {}
L 7 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=RSN_B dir=inout sim_pinnumber=6}
T {RSN_B} 95 14 0 1 0.2 0.2 {}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=RPN_A dir=inout sim_pinnumber=7}
T {RPN_A} -95 54 0 0 0.2 0.2 {}
L 7 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=RPN_B dir=inout sim_pinnumber=8}
T {RPN_B} 95 54 0 1 0.2 0.2 {}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=9}
T {VSS} 0 82 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -122 0 0 0.2 0.2 {}
