* hv_pmos_w1_f1: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt hv_pmos_w1_f1 D G S VSS
XM1 D G S S sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends
