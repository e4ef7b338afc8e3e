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
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=CSP_T dir=inout sim_pinnumber=1}
T {CSP_T} -95 -46 0 0 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CSP_B dir=inout sim_pinnumber=2}
T {CSP_B} -95 -6 0 0 0.2 0.2 {}
L 7 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CPP_T dir=inout sim_pinnumber=3}
T {CPP_T} -95 34 0 0 0.2 0.2 {}
L 7 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=CSN_T dir=inout sim_pinnumber=4}
T {CSN_T} 95 -46 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=CSN_B dir=inout sim_pinnumber=5}
T {CSN_B} 95 -6 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=CPN_T dir=inout sim_pinnumber=6}
T {CPN_T} 95 34 0 1 0.2 0.2 {}
L 7 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=7}
T {VSS} 0 82 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -122 0 0 0.2 0.2 {}
