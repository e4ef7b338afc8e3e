* rppd_w2_l30p59: written by cavlet/cases.py from its case list, do not edit
.subckt rppd_w2_l30p59 PLUS MINUS VSS
XR1 PLUS MINUS VSS rppd w=2u l=30.59u m=1 b=0
.ends
