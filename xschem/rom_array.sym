v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rom_array.sym]]/../build/netlist/rom_array.spice])"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 7 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=BL[7:0] dir=inout sim_pinnumber=1}
T {BL[7:0]} 95 -6 0 1 0.2 0.2 {}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=WL[7:0] dir=in sim_pinnumber=2}
T {WL[7:0]} -95 -6 0 0 0.2 0.2 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=3}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -92 0 0 0.2 0.2 {}
T {No schematic. scripts/write_rom_array.py writes
the netlist from the contents file.} -100 104 0 0 0.2 0.2 {}
