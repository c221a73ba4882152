* two segments with the end dummies written out, which the reader must not count

.subckt resistor_string TOP BOTTOM T1 SUB
XR1 T1 BOTTOM SUB rppd w=1u l=5u m=1 b=0
XR2 TOP T1 SUB rppd w=1u l=5u m=1 b=0
XRD1 SUB SUB SUB rppd w=1u l=5u m=1 b=0
XRD2 SUB SUB SUB rppd w=1u l=5u m=1 b=0
.ends
