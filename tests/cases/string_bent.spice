* string of bent segments, which the generator does not draw

.subckt resistor_string TOP BOTTOM T1 SUB
XR1 T1 BOTTOM SUB rppd w=2.8u l=8u m=1 b=1
XR2 TOP T1 SUB rppd w=2.8u l=8u m=1 b=1
.ends
