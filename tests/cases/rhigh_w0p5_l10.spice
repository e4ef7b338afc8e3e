* rhigh_w0p5_l10: written by scripts/write_cases.py from the case list in cavlet/cases.py
.subckt rhigh_w0p5_l10 PLUS MINUS VSS
XR1 PLUS MINUS VSS rhigh w=0.5u l=10u m=1 b=0
.ends
