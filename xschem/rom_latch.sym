v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D dir=in sim_pinnumber=1}
T {D} -75 -46 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=G dir=in sim_pinnumber=2}
T {G} -75 -6 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GB dir=in sim_pinnumber=3}
T {GB} -75 34 0 0 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out sim_pinnumber=4}
T {Q} 75 -26 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=QB dir=out sim_pinnumber=5}
T {QB} 75 14 0 1 0.2 0.2 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=6}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=7}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -72 0 0 0.2 0.2 {}
