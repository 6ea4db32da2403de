* rstring_w4: rppd string, 2 units of w=4u l=8.44u in series
.subckt rstring_w4 a b VSS
XR1 a n1 VSS rppd w=4u l=8.44u b=0
XR2 b n1 VSS rppd w=4u l=8.44u b=0
.ends
