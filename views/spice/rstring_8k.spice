* rstring_8k: rppd string, 6 units of w=1u l=5u in series
.subckt rstring_8k a b VSS
XD1 VSS VSS VSS rppd w=1u l=5u b=0
XR1 a n1 VSS rppd w=1u l=5u b=0
XR2 n2 n1 VSS rppd w=1u l=5u b=0
XR3 n2 n3 VSS rppd w=1u l=5u b=0
XR4 n4 n3 VSS rppd w=1u l=5u b=0
XR5 n4 n5 VSS rppd w=1u l=5u b=0
XR6 b n5 VSS rppd w=1u l=5u b=0
XD2 VSS VSS VSS rppd w=1u l=5u b=0
.ends
