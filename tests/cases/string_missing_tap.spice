* three segments with only one tap brought out

.subckt resistor_string TOP BOTTOM T1 SUB
XR1 T1 BOTTOM SUB rppd w=2.8u l=16u m=1 b=0
XR2 T2 T1 SUB rppd w=2.8u l=16u m=1 b=0
XR3 TOP T2 SUB rppd w=2.8u l=16u m=1 b=0
.ends
