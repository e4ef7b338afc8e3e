* rppd_w0p5_l10: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt rppd_w0p5_l10 PLUS MINUS VSS
XR1 PLUS MINUS VSS rppd w=0.5u l=10u m=1 b=0
.ends
