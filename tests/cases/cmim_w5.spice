* cmim_w5: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt cmim_w5 PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=5u l=5u m=1
.ends
