* rppd_w1_l10_b1: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt rppd_w1_l10_b1 PLUS MINUS VSS
XR1 PLUS MINUS VSS rppd w=1u l=10u m=1 b=1
.ends
