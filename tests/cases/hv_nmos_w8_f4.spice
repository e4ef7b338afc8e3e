* hv_nmos_w8_f4: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt hv_nmos_w8_f4 D G S VSS
XM1 D G S VSS sg13_hv_nmos w=8u l=0.45u ng=4 m=1
.ends
