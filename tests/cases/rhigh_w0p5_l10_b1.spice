* rhigh_w0p5_l10_b1: written by cavlet/cases.py from its case list, do not edit
.subckt rhigh_w0p5_l10_b1 PLUS MINUS VSS
XR1 PLUS MINUS VSS rhigh w=0.5u l=10u m=1 b=1
.ends
