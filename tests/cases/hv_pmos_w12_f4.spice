* hv_pmos_w12_f4: written by cavlet/cases.py from its case list, do not edit
.subckt hv_pmos_w12_f4 D G S VSS
XM1 D G S S sg13_hv_pmos w=12u l=0.4u ng=4 m=1
.ends
