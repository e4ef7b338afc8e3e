* hv_nmos_w1_f1: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt hv_nmos_w1_f1 D G S VSS
XM1 D G S VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
