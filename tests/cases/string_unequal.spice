* string whose third segment is longer, which the generator must refuse

.subckt resistor_string TOP BOTTOM T1 T2 T3 SUB
XR1 T1 BOTTOM SUB rppd w=2.8u l=16u m=1 b=0
XR2 T2 T1 SUB rppd w=2.8u l=16u m=1 b=0
XR3 T3 T2 SUB rppd w=2.8u l=16.5u m=1 b=0
XR4 TOP T3 SUB rppd w=2.8u l=16u m=1 b=0
.ends
