* cmim_w5: written by cavlet/cases.py from its case list, do not edit
.subckt cmim_w5 PLUS MINUS VSS
XC1 PLUS MINUS cap_cmim w=5u l=5u m=1
.ends
