* hv_pmos_w12_f4: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt hv_pmos_w12_f4 D G S VSS
XM1 D G S S sg13_hv_pmos w=12u l=0.4u ng=4 m=1
.ends
