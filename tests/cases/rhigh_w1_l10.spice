* rhigh_w1_l10: written by cavlet/cases.py from its case list, do not edit
.subckt rhigh_w1_l10 PLUS MINUS VSS
XR1 PLUS MINUS VSS rhigh w=1u l=10u m=1 b=0
.ends
