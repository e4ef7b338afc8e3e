* rppd_w2_l30p59: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt rppd_w2_l30p59 PLUS MINUS VSS
XR1 PLUS MINUS VSS rppd w=2u l=30.59u m=1 b=0
.ends
