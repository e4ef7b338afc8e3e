* cmim_w20p36: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt cmim_w20p36 PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=20.36u l=20.36u m=1
.ends
